* sds_data_delay with the kit devices as M lines
.subckt sds_data_delay A A_N Y Y_N VDD VSS
MMN_A Y_N A VSS VSS sg13_hv_nmos w=0.76u l=0.45u ng=1 m=1
.ends
