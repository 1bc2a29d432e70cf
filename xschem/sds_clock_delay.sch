v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* sds_clock_delay.sch
* Current-starved clock delay element
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=VCTRL}
C {opin.sym} -300 -20 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 20 0 1 {name=p4 lab=VDD}
C {iopin.sym} -300 60 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MP1
l=0.45u
w=4.68u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -150 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -180 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -120 2 0 {name=l3 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 -150 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1
l=0.45u
w=3.0u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -30 2 0 {name=l6 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 30 2 0 {name=l7 sig_type=std_logic lab=S1}
C {lab_pin.sym} 20 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 150 0 0 {name=MS1A
l=0.45u
w=1.35u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -170 150 0 0 {name=l9 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} -130 120 2 0 {name=l10 sig_type=std_logic lab=S1}
C {lab_pin.sym} -130 180 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 150 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 150 0 0 {name=MS1B
l=0.45u
w=1.35u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 130 150 0 0 {name=l13 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 170 120 2 0 {name=l14 sig_type=std_logic lab=S1}
C {lab_pin.sym} 170 180 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 150 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -150 0 0 {name=MP2
l=0.45u
w=4.68u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -150 0 0 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 -180 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -120 2 0 {name=l19 sig_type=std_logic lab=Y}
C {lab_pin.sym} 420 -150 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2
l=0.45u
w=3.0u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 -30 2 0 {name=l22 sig_type=std_logic lab=Y}
C {lab_pin.sym} 420 30 2 0 {name=l23 sig_type=std_logic lab=S2}
C {lab_pin.sym} 420 0 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 150 0 0 {name=MS2A
l=0.45u
w=1.35u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 230 150 0 0 {name=l25 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 270 120 2 0 {name=l26 sig_type=std_logic lab=S2}
C {lab_pin.sym} 270 180 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 150 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 150 0 0 {name=MS2B
l=0.45u
w=1.35u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 530 150 0 0 {name=l29 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 570 120 2 0 {name=l30 sig_type=std_logic lab=S2}
C {lab_pin.sym} 570 180 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 150 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -150 0 0 {name=MDP
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -150 0 0 {name=l33 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 -180 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -120 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -150 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=MDN
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 150 0 0 {name=l37 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 120 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 180 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 150 2 0 {name=l40 sig_type=std_logic lab=VSS}
