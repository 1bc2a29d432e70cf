v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* sds_stage4.sym
* Symbol of the four-stage sampler array
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 -80 180 80 180 {}
L 4 -80 -180 -80 180 {}
L 4 80 -180 80 180 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 -100 120 -80 120 {}
L 4 80 -140 100 -140 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 80 100 100 100 {}
L 4 80 140 100 140 {}
L 7 0 -200 0 -180 {}
L 7 0 180 0 200 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=D dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=D_N dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=CLK dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=VCTRL dir=in}
B 5 97.5 -142.5 102.5 -137.5 {name=Q0 dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=Q1 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=Q2 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=Q3 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=QD0 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=QD1 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=QD2 dir=out}
B 5 97.5 137.5 102.5 142.5 {name=QD3 dir=out}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
T {D} -75 -127 0 0 0.2 0.2 {}
T {D_N} -75 -47 0 0 0.2 0.2 {}
T {CLK} -75 33 0 0 0.2 0.2 {}
T {VCTRL} -75 113 0 0 0.2 0.2 {}
T {Q0} 75 -147 0 1 0.2 0.2 {}
T {Q1} 75 -107 0 1 0.2 0.2 {}
T {Q2} 75 -67 0 1 0.2 0.2 {}
T {Q3} 75 -27 0 1 0.2 0.2 {}
T {QD0} 75 13 0 1 0.2 0.2 {}
T {QD1} 75 53 0 1 0.2 0.2 {}
T {QD2} 75 93 0 1 0.2 0.2 {}
T {QD3} 75 133 0 1 0.2 0.2 {}
T {VDD} 5 -178 0 0 0.2 0.2 {}
T {VSS} 5 162 0 0 0.2 0.2 {}
T {@symname} -75 -210 0 0 0.2 0.2 {}
T {@name} -75 205 0 0 0.2 0.2 {}
