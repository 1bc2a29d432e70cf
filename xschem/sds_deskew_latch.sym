v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* sds_deskew_latch.sym
* Symbol of the deskew latch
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
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 7 0 -70 0 -50 {}
L 7 0 50 0 70 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 80 0 60 0 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=CK dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {D} -55 -27 0 0 0.2 0.2 {}
T {CK} -55 13 0 0 0.2 0.2 {}
T {Q} 55 -7 0 1 0.2 0.2 {}
T {VDD} 5 -48 0 0 0.2 0.2 {}
T {VSS} 5 32 0 0 0.2 0.2 {}
T {@symname} -55 -80 0 0 0.2 0.2 {}
T {@name} -55 75 0 0 0.2 0.2 {}
