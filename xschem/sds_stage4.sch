v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* sds_stage4.sch
* Stage array: four sampler stages and the dummy column
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=D}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=D_N}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=CLK}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=VCTRL}
C {opin.sym} -600 -240 0 0 {name=p5 lab=Q0}
C {opin.sym} -600 -200 0 0 {name=p6 lab=Q1}
C {opin.sym} -600 -160 0 0 {name=p7 lab=Q2}
C {opin.sym} -600 -120 0 0 {name=p8 lab=Q3}
C {opin.sym} -600 -80 0 0 {name=p9 lab=QD0}
C {opin.sym} -600 -40 0 0 {name=p10 lab=QD1}
C {opin.sym} -600 0 0 0 {name=p11 lab=QD2}
C {opin.sym} -600 40 0 0 {name=p12 lab=QD3}
C {iopin.sym} -600 80 0 1 {name=p13 lab=VDD}
C {iopin.sym} -600 120 0 1 {name=p14 lab=VSS}
C {sds_data_delay.sym} 0 -600 0 0 {name=xd0}
C {lab_pin.sym} -80 -620 0 0 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} -80 -580 0 0 {name=l2 sig_type=std_logic lab=D_N}
C {lab_pin.sym} 80 -620 2 0 {name=l3 sig_type=std_logic lab=D0}
C {lab_pin.sym} 80 -580 2 0 {name=l4 sig_type=std_logic lab=D0_N}
C {lab_pin.sym} 0 -670 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -530 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sds_clock_delay.sym} 0 0 0 0 {name=xc0}
C {lab_pin.sym} -80 -20 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -80 20 0 0 {name=l8 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 80 0 2 0 {name=l9 sig_type=std_logic lab=CK0}
C {lab_pin.sym} 0 -70 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 70 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sds_data_delay.sym} 300 -600 0 0 {name=xd1}
C {lab_pin.sym} 220 -620 0 0 {name=l12 sig_type=std_logic lab=D0}
C {lab_pin.sym} 220 -580 0 0 {name=l13 sig_type=std_logic lab=D0_N}
C {lab_pin.sym} 380 -620 2 0 {name=l14 sig_type=std_logic lab=D1}
C {lab_pin.sym} 380 -580 2 0 {name=l15 sig_type=std_logic lab=D1_N}
C {lab_pin.sym} 300 -670 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -530 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sds_clock_delay.sym} 300 0 0 0 {name=xc1}
C {lab_pin.sym} 220 -20 0 0 {name=l18 sig_type=std_logic lab=CK0}
C {lab_pin.sym} 220 20 0 0 {name=l19 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 380 0 2 0 {name=l20 sig_type=std_logic lab=CK1}
C {lab_pin.sym} 300 -70 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 70 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sds_data_delay.sym} 600 -600 0 0 {name=xd2}
C {lab_pin.sym} 520 -620 0 0 {name=l23 sig_type=std_logic lab=D1}
C {lab_pin.sym} 520 -580 0 0 {name=l24 sig_type=std_logic lab=D1_N}
C {lab_pin.sym} 680 -620 2 0 {name=l25 sig_type=std_logic lab=D2}
C {lab_pin.sym} 680 -580 2 0 {name=l26 sig_type=std_logic lab=D2_N}
C {lab_pin.sym} 600 -670 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -530 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sds_clock_delay.sym} 600 0 0 0 {name=xc2}
C {lab_pin.sym} 520 -20 0 0 {name=l29 sig_type=std_logic lab=CK1}
C {lab_pin.sym} 520 20 0 0 {name=l30 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 680 0 2 0 {name=l31 sig_type=std_logic lab=CK2}
C {lab_pin.sym} 600 -70 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 70 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sds_data_delay.sym} 900 -600 0 0 {name=xd3}
C {lab_pin.sym} 820 -620 0 0 {name=l34 sig_type=std_logic lab=D2}
C {lab_pin.sym} 820 -580 0 0 {name=l35 sig_type=std_logic lab=D2_N}
C {lab_pin.sym} 980 -620 2 0 {name=l36 sig_type=std_logic lab=D3}
C {lab_pin.sym} 980 -580 2 0 {name=l37 sig_type=std_logic lab=D3_N}
C {lab_pin.sym} 900 -670 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -530 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sds_clock_delay.sym} 900 0 0 0 {name=xc3}
C {lab_pin.sym} 820 -20 0 0 {name=l40 sig_type=std_logic lab=CK2}
C {lab_pin.sym} 820 20 0 0 {name=l41 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 980 0 2 0 {name=l42 sig_type=std_logic lab=CK3}
C {lab_pin.sym} 900 -70 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 70 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sds_data_delay.sym} 1200 -600 0 0 {name=xd4}
C {lab_pin.sym} 1120 -620 0 0 {name=l45 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1120 -580 0 0 {name=l46 sig_type=std_logic lab=D3_N}
C {lab_pin.sym} 1280 -620 2 0 {name=l47 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1280 -580 2 0 {name=l48 sig_type=std_logic lab=D4_N}
C {lab_pin.sym} 1200 -670 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -530 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sds_clock_delay.sym} 1200 0 0 0 {name=xc4}
C {lab_pin.sym} 1120 -20 0 0 {name=l51 sig_type=std_logic lab=CK3}
C {lab_pin.sym} 1120 20 0 0 {name=l52 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1280 0 2 0 {name=l53 sig_type=std_logic lab=CK4}
C {lab_pin.sym} 1200 -70 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 70 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sds_sample_latch.sym} 0 -300 0 0 {name=xs0}
C {lab_pin.sym} -80 -340 0 0 {name=l56 sig_type=std_logic lab=D0}
C {lab_pin.sym} -80 -300 0 0 {name=l57 sig_type=std_logic lab=D0_N}
C {lab_pin.sym} -80 -260 0 0 {name=l58 sig_type=std_logic lab=CK0}
C {lab_pin.sym} 80 -300 2 0 {name=l59 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 0 -390 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -210 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sds_deskew_latch.sym} 0 300 0 0 {name=xh0}
C {lab_pin.sym} -80 280 0 0 {name=l62 sig_type=std_logic lab=Q0}
C {lab_pin.sym} -80 320 0 0 {name=l63 sig_type=std_logic lab=CK0}
C {lab_pin.sym} 80 300 2 0 {name=l64 sig_type=std_logic lab=QD0}
C {lab_pin.sym} 0 230 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 370 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sds_sample_latch.sym} 300 -300 0 0 {name=xs1}
C {lab_pin.sym} 220 -340 0 0 {name=l67 sig_type=std_logic lab=D1}
C {lab_pin.sym} 220 -300 0 0 {name=l68 sig_type=std_logic lab=D1_N}
C {lab_pin.sym} 220 -260 0 0 {name=l69 sig_type=std_logic lab=CK1}
C {lab_pin.sym} 380 -300 2 0 {name=l70 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 300 -390 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -210 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sds_deskew_latch.sym} 300 300 0 0 {name=xh1}
C {lab_pin.sym} 220 280 0 0 {name=l73 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 220 320 0 0 {name=l74 sig_type=std_logic lab=CK1}
C {lab_pin.sym} 380 300 2 0 {name=l75 sig_type=std_logic lab=QD1}
C {lab_pin.sym} 300 230 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 370 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sds_sample_latch.sym} 600 -300 0 0 {name=xs2}
C {lab_pin.sym} 520 -340 0 0 {name=l78 sig_type=std_logic lab=D2}
C {lab_pin.sym} 520 -300 0 0 {name=l79 sig_type=std_logic lab=D2_N}
C {lab_pin.sym} 520 -260 0 0 {name=l80 sig_type=std_logic lab=CK2}
C {lab_pin.sym} 680 -300 2 0 {name=l81 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 600 -390 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -210 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sds_deskew_latch.sym} 600 300 0 0 {name=xh2}
C {lab_pin.sym} 520 280 0 0 {name=l84 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 520 320 0 0 {name=l85 sig_type=std_logic lab=CK2}
C {lab_pin.sym} 680 300 2 0 {name=l86 sig_type=std_logic lab=QD2}
C {lab_pin.sym} 600 230 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 370 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sds_sample_latch.sym} 900 -300 0 0 {name=xs3}
C {lab_pin.sym} 820 -340 0 0 {name=l89 sig_type=std_logic lab=D3}
C {lab_pin.sym} 820 -300 0 0 {name=l90 sig_type=std_logic lab=D3_N}
C {lab_pin.sym} 820 -260 0 0 {name=l91 sig_type=std_logic lab=CK3}
C {lab_pin.sym} 980 -300 2 0 {name=l92 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 900 -390 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -210 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sds_deskew_latch.sym} 900 300 0 0 {name=xh3}
C {lab_pin.sym} 820 280 0 0 {name=l95 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 820 320 0 0 {name=l96 sig_type=std_logic lab=CK3}
C {lab_pin.sym} 980 300 2 0 {name=l97 sig_type=std_logic lab=QD3}
C {lab_pin.sym} 900 230 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 370 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sds_tap.sym} -600 600 0 0 {name=xt0}
C {lab_pin.sym} -600 550 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -600 650 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sds_tap.sym} -480 600 0 0 {name=xt1}
C {lab_pin.sym} -480 550 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -480 650 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sds_tap.sym} -360 600 0 0 {name=xt2}
C {lab_pin.sym} -360 550 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -360 650 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sds_tap.sym} -240 600 0 0 {name=xt3}
C {lab_pin.sym} -240 550 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -240 650 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sds_tap.sym} -120 600 0 0 {name=xt4}
C {lab_pin.sym} -120 550 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 650 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sds_tap.sym} 0 600 0 0 {name=xt5}
C {lab_pin.sym} 0 550 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 650 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sds_tap.sym} 120 600 0 0 {name=xt6}
C {lab_pin.sym} 120 550 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 650 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {sds_tap.sym} 240 600 0 0 {name=xt7}
C {lab_pin.sym} 240 550 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 650 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sds_tap.sym} 360 600 0 0 {name=xt8}
C {lab_pin.sym} 360 550 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 650 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sds_tap.sym} 480 600 0 0 {name=xt9}
C {lab_pin.sym} 480 550 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 650 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sds_tap.sym} 600 600 0 0 {name=xt10}
C {lab_pin.sym} 600 550 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 650 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {sds_tap.sym} -600 760 0 0 {name=xt11}
C {lab_pin.sym} -600 710 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -600 810 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sds_tap.sym} -480 760 0 0 {name=xt12}
C {lab_pin.sym} -480 710 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -480 810 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {sds_tap.sym} -360 760 0 0 {name=xt13}
C {lab_pin.sym} -360 710 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -360 810 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sds_tap.sym} -240 760 0 0 {name=xt14}
C {lab_pin.sym} -240 710 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -240 810 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sds_tap.sym} -120 760 0 0 {name=xt15}
C {lab_pin.sym} -120 710 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 810 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {sds_tap.sym} 0 760 0 0 {name=xt16}
C {lab_pin.sym} 0 710 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 810 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {sds_tap.sym} 120 760 0 0 {name=xt17}
C {lab_pin.sym} 120 710 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 810 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sds_tap.sym} 240 760 0 0 {name=xt18}
C {lab_pin.sym} 240 710 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 810 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {sds_tap.sym} 360 760 0 0 {name=xt19}
C {lab_pin.sym} 360 710 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 810 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sds_tap.sym} 480 760 0 0 {name=xt20}
C {lab_pin.sym} 480 710 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 810 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sds_tap.sym} 600 760 0 0 {name=xt21}
C {lab_pin.sym} 600 710 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 810 0 0 {name=l143 sig_type=std_logic lab=VSS}
