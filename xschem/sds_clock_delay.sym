v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* sds_clock_delay.sym
* Symbol of the current-starved clock delay element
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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 7 0 -70 0 -50 {}
L 7 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VCTRL dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {A} -55 -27 0 0 0.2 0.2 {}
T {VCTRL} -55 13 0 0 0.2 0.2 {}
T {Y} 55 -7 0 1 0.2 0.2 {}
T {VDD} 5 -48 0 0 0.2 0.2 {}
T {VSS} 5 32 0 0 0.2 0.2 {}
T {@symname} -55 -80 0 0 0.2 0.2 {}
T {@name} -55 75 0 0 0.2 0.2 {}
