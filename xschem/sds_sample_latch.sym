v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* sds_sample_latch.sym
* Symbol of the differential sampling latch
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
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
L 7 0 -90 0 -70 {}
L 7 0 70 0 90 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 80 0 60 0 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=D_N dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=CK dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {D} -55 -47 0 0 0.2 0.2 {}
T {D_N} -55 -7 0 0 0.2 0.2 {}
T {CK} -55 33 0 0 0.2 0.2 {}
T {Q} 55 -7 0 1 0.2 0.2 {}
T {VDD} 5 -68 0 0 0.2 0.2 {}
T {VSS} 5 52 0 0 0.2 0.2 {}
T {@symname} -55 -100 0 0 0.2 0.2 {}
T {@name} -55 95 0 0 0.2 0.2 {}
