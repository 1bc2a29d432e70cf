v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* sds_tap.sym
* Symbol of the well and substrate tie slice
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
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 7 0 -50 0 -30 {}
L 7 0 30 0 50 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {VDD} 5 -28 0 0 0.2 0.2 {}
T {VSS} 5 12 0 0 0.2 0.2 {}
T {@symname} -35 -60 0 0 0.2 0.2 {}
T {@name} -35 55 0 0 0.2 0.2 {}
