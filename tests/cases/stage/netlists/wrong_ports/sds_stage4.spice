* sds_stage4 stand-in for the netlist checks, one device of each kind
.subckt sds_stage4 D_N D CLK VCTRL Q0 Q1 Q2 Q3 QD0 QD1 QD2 QD3 VDD VSS
MXS0_N1 XS0_S_N D0 XS0_T VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MXS0_P1 XS0_S_N D0 XS0_TP VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
Rw0 D D0 12.5
Cw0 D0 VSS 1.2e-15
.ends sds_stage4
