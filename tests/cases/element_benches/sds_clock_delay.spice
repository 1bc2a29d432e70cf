* sds_clock_delay, extracted by Magic
.subckt sds_clock_delay A VCTRL Y VDD VSS
X0 x A VDD VDD sg13_hv_pmos w=2.34u l=0.45u pre_layout=0
X1 Y x VDD VDD sg13_hv_pmos w=2.34u l=0.45u pre_layout=0
.ends
