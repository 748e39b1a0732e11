v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
L 4 100 0 120 0 {}
T {VBIAS} 95 -6 0 1 0.2 0.2 {}
L 4 0 -90 0 -70 {}
T {VCC} 5 -68 0 0 0.2 0.2 {}
L 4 0 70 0 90 {}
T {VEE} 5 54 0 0 0.2 0.2 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VCC dir=inout sim_pinnumber=1}
B 5 -2.5 87.5 2.5 92.5 {name=VEE dir=inout sim_pinnumber=2}
B 5 117.5 -2.5 122.5 2.5 {name=VBIAS dir=out sim_pinnumber=3}
T {@symname} -95 75 0 0 0.25 0.25 {}
T {@name} -95 -95 0 0 0.25 0.25 {}
T {VBIAS for every tail: I_T * R_L held constant} -95 95 0 0 0.15 0.15 {layer=13}
