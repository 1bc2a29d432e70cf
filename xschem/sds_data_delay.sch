v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* sds_data_delay.sch
* Differential data delay element with keepers
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=A_N}
C {opin.sym} -300 -20 0 0 {name=p3 lab=Y}
C {opin.sym} -300 20 0 0 {name=p4 lab=Y_N}
C {iopin.sym} -300 60 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 100 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP_A
l=0.45u
w=2.14u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -70 2 0 {name=l2 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 20 -130 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -100 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN_A
l=0.45u
w=0.76u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 70 2 0 {name=l6 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 20 130 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MP_AN
l=0.45u
w=2.14u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -100 0 0 {name=l9 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 320 -70 2 0 {name=l10 sig_type=std_logic lab=Y}
C {lab_pin.sym} 320 -130 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -100 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN_AN
l=0.45u
w=0.76u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 100 0 0 {name=l13 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 320 70 2 0 {name=l14 sig_type=std_logic lab=Y}
C {lab_pin.sym} 320 130 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MPK_Y
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -100 0 0 {name=l17 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 620 -70 2 0 {name=l18 sig_type=std_logic lab=Y}
C {lab_pin.sym} 620 -130 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -100 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MNK_Y
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 100 0 0 {name=l21 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 620 70 2 0 {name=l22 sig_type=std_logic lab=Y}
C {lab_pin.sym} 620 130 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MPK_YN
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 -100 0 0 {name=l25 sig_type=std_logic lab=Y}
C {lab_pin.sym} 920 -70 2 0 {name=l26 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 920 -130 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -100 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MNK_YN
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 100 0 0 {name=l29 sig_type=std_logic lab=Y}
C {lab_pin.sym} 920 70 2 0 {name=l30 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 920 130 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 100 2 0 {name=l32 sig_type=std_logic lab=VSS}
