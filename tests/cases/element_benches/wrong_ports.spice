* sds_data_delay with Y and Y_N swapped
.subckt sds_data_delay A A_N Y_N Y VDD VSS
X0 Y A_N VSS VSS sg13_hv_nmos w=0.76u l=0.45u pre_layout=0
.ends
