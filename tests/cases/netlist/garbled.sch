v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* garbled.sch
* Tap cell with one coordinate garbled into a word
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 -60 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MDC
l=0.6u
w=1.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 zero 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -30 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
