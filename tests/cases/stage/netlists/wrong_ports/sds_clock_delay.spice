* sds_clock_delay stand-in for the netlist checks
.subckt sds_clock_delay A VCTRL Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=1.5u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=2.34u l=0.45u
.ends sds_clock_delay
