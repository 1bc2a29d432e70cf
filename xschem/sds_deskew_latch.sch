v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* sds_deskew_latch.sch
* Deskew latch, transparent while CK is high
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=CK}
C {opin.sym} -300 -20 0 0 {name=p3 lab=Q}
C {iopin.sym} -300 20 0 1 {name=p4 lab=VDD}
C {iopin.sym} -300 60 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP_CK
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 -70 2 0 {name=l2 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 20 -130 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -100 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN_CK
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 70 2 0 {name=l6 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 20 130 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MP_CKP
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -100 0 0 {name=l9 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 320 -70 2 0 {name=l10 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 320 -130 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -100 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN_CKP
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 100 0 0 {name=l13 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 320 70 2 0 {name=l14 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 320 130 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MP_D
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -100 0 0 {name=l17 sig_type=std_logic lab=D}
C {lab_pin.sym} 620 -70 2 0 {name=l18 sig_type=std_logic lab=M2}
C {lab_pin.sym} 620 -130 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -100 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN_D
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 100 0 0 {name=l21 sig_type=std_logic lab=D}
C {lab_pin.sym} 620 70 2 0 {name=l22 sig_type=std_logic lab=M1}
C {lab_pin.sym} 620 130 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MP_CKI
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 -100 0 0 {name=l25 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 920 -70 2 0 {name=l26 sig_type=std_logic lab=X}
C {lab_pin.sym} 920 -130 2 0 {name=l27 sig_type=std_logic lab=M2}
C {lab_pin.sym} 920 -100 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MN_CKI
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 100 0 0 {name=l29 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 920 70 2 0 {name=l30 sig_type=std_logic lab=X}
C {lab_pin.sym} 920 130 2 0 {name=l31 sig_type=std_logic lab=M1}
C {lab_pin.sym} 920 100 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=MP_CKF
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -100 0 0 {name=l33 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1220 -70 2 0 {name=l34 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 -130 2 0 {name=l35 sig_type=std_logic lab=M4}
C {lab_pin.sym} 1220 -100 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MN_CKF
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 100 0 0 {name=l37 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 1220 70 2 0 {name=l38 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 130 2 0 {name=l39 sig_type=std_logic lab=M3}
C {lab_pin.sym} 1220 100 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -100 0 0 {name=MP_FB
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -100 0 0 {name=l41 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1520 -70 2 0 {name=l42 sig_type=std_logic lab=M4}
C {lab_pin.sym} 1520 -130 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -100 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MN_FB
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 100 0 0 {name=l45 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1520 70 2 0 {name=l46 sig_type=std_logic lab=M3}
C {lab_pin.sym} 1520 130 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 100 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=MP_Q
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -100 0 0 {name=l49 sig_type=std_logic lab=X}
C {lab_pin.sym} 1820 -70 2 0 {name=l50 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1820 -130 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -100 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MN_Q
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 100 0 0 {name=l53 sig_type=std_logic lab=X}
C {lab_pin.sym} 1820 70 2 0 {name=l54 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1820 130 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 100 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -100 0 0 {name=MP_XB
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2080 -100 0 0 {name=l57 sig_type=std_logic lab=X}
C {lab_pin.sym} 2120 -70 2 0 {name=l58 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2120 -130 2 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -100 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=MN_XB
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2080 100 0 0 {name=l61 sig_type=std_logic lab=X}
C {lab_pin.sym} 2120 70 2 0 {name=l62 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2120 130 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 100 2 0 {name=l64 sig_type=std_logic lab=VSS}
