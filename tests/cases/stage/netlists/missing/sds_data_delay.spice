* sds_data_delay stand-in for the netlist checks
.subckt sds_data_delay A A_N Y Y_N VDD VSS
X0 Y_N A VSS VSS sg13_hv_nmos w=0.76u l=0.45u
X1 Y A_N VSS VSS sg13_hv_nmos w=0.76u l=0.45u
.ends sds_data_delay
