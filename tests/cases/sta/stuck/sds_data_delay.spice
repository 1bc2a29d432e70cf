* sds_data_delay with its outputs held low, so that no edge reaches them
.subckt sds_data_delay A A_N Y Y_N VDD VSS
RA A VSS 1meg
RAN A_N VSS 1meg
RY Y VSS 1k
RYN Y_N VSS 1k
.ends sds_data_delay
