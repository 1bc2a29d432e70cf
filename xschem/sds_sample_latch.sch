v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* sds_sample_latch.sch
* Differential sampling latch, transparent while CK is low
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=D_N}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=CK}
C {opin.sym} -300 20 0 0 {name=p4 lab=Q}
C {iopin.sym} -300 60 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 100 0 1 {name=p6 lab=VSS}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MP_T
l=0.45u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -100 0 0 {name=l17 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 620 -70 2 0 {name=l18 sig_type=std_logic lab=TP}
C {lab_pin.sym} 620 -130 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -100 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN_T
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 100 0 0 {name=l21 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 620 70 2 0 {name=l22 sig_type=std_logic lab=T}
C {lab_pin.sym} 620 130 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MP_D
l=0.45u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 -100 0 0 {name=l25 sig_type=std_logic lab=D}
C {lab_pin.sym} 920 -70 2 0 {name=l26 sig_type=std_logic lab=S_N}
C {lab_pin.sym} 920 -130 2 0 {name=l27 sig_type=std_logic lab=TP}
C {lab_pin.sym} 920 -100 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MN_D
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 100 0 0 {name=l29 sig_type=std_logic lab=D}
C {lab_pin.sym} 920 70 2 0 {name=l30 sig_type=std_logic lab=S_N}
C {lab_pin.sym} 920 130 2 0 {name=l31 sig_type=std_logic lab=T}
C {lab_pin.sym} 920 100 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=MP_DN
l=0.45u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -100 0 0 {name=l33 sig_type=std_logic lab=D_N}
C {lab_pin.sym} 1220 -70 2 0 {name=l34 sig_type=std_logic lab=S}
C {lab_pin.sym} 1220 -130 2 0 {name=l35 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1220 -100 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MN_DN
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 100 0 0 {name=l37 sig_type=std_logic lab=D_N}
C {lab_pin.sym} 1220 70 2 0 {name=l38 sig_type=std_logic lab=S}
C {lab_pin.sym} 1220 130 2 0 {name=l39 sig_type=std_logic lab=T}
C {lab_pin.sym} 1220 100 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -100 0 0 {name=MP_F
l=0.45u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -100 0 0 {name=l41 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 1520 -70 2 0 {name=l42 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1520 -130 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -100 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MN_F
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 100 0 0 {name=l45 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 1520 70 2 0 {name=l46 sig_type=std_logic lab=F}
C {lab_pin.sym} 1520 130 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 100 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=MP_X
l=0.45u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -100 0 0 {name=l49 sig_type=std_logic lab=S_N}
C {lab_pin.sym} 1820 -70 2 0 {name=l50 sig_type=std_logic lab=S}
C {lab_pin.sym} 1820 -130 2 0 {name=l51 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1820 -100 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MN_X
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 100 0 0 {name=l53 sig_type=std_logic lab=S_N}
C {lab_pin.sym} 1820 70 2 0 {name=l54 sig_type=std_logic lab=S}
C {lab_pin.sym} 1820 130 2 0 {name=l55 sig_type=std_logic lab=F}
C {lab_pin.sym} 1820 100 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -100 0 0 {name=MP_XN
l=0.45u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2080 -100 0 0 {name=l57 sig_type=std_logic lab=S}
C {lab_pin.sym} 2120 -70 2 0 {name=l58 sig_type=std_logic lab=S_N}
C {lab_pin.sym} 2120 -130 2 0 {name=l59 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2120 -100 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=MN_XN
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2080 100 0 0 {name=l61 sig_type=std_logic lab=S}
C {lab_pin.sym} 2120 70 2 0 {name=l62 sig_type=std_logic lab=S_N}
C {lab_pin.sym} 2120 130 2 0 {name=l63 sig_type=std_logic lab=F}
C {lab_pin.sym} 2120 100 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -100 0 0 {name=MP_B
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2380 -100 0 0 {name=l65 sig_type=std_logic lab=S}
C {lab_pin.sym} 2420 -70 2 0 {name=l66 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2420 -130 2 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -100 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 100 0 0 {name=MN_B
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2380 100 0 0 {name=l69 sig_type=std_logic lab=S}
C {lab_pin.sym} 2420 70 2 0 {name=l70 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2420 130 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 100 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -100 0 0 {name=MP_BN
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2680 -100 0 0 {name=l73 sig_type=std_logic lab=S_N}
C {lab_pin.sym} 2720 -70 2 0 {name=l74 sig_type=std_logic lab=QB_N}
C {lab_pin.sym} 2720 -130 2 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 -100 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 100 0 0 {name=MN_BN
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2680 100 0 0 {name=l77 sig_type=std_logic lab=S_N}
C {lab_pin.sym} 2720 70 2 0 {name=l78 sig_type=std_logic lab=QB_N}
C {lab_pin.sym} 2720 130 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 100 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -100 0 0 {name=MP_Q
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2980 -100 0 0 {name=l81 sig_type=std_logic lab=QB}
C {lab_pin.sym} 3020 -70 2 0 {name=l82 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3020 -130 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 -100 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 100 0 0 {name=MN_Q
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2980 100 0 0 {name=l85 sig_type=std_logic lab=QB}
C {lab_pin.sym} 3020 70 2 0 {name=l86 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3020 130 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 100 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -100 0 0 {name=MP_QN
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3280 -100 0 0 {name=l89 sig_type=std_logic lab=QB_N}
C {lab_pin.sym} 3320 -70 2 0 {name=l90 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 3320 -130 2 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 -100 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 100 0 0 {name=MN_QN
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3280 100 0 0 {name=l93 sig_type=std_logic lab=QB_N}
C {lab_pin.sym} 3320 70 2 0 {name=l94 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 3320 130 2 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 100 2 0 {name=l96 sig_type=std_logic lab=VSS}
