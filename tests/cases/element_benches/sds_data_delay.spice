* sds_data_delay, extracted by Magic
.subckt sds_data_delay A A_N Y Y_N VDD VSS
X0 Y A_N VSS VSS sg13_hv_nmos w=0.76u l=0.45u pre_layout=0
X1 Y_N A VSS VSS sg13_hv_nmos w=0.76u l=0.45u pre_layout=0
.ends
