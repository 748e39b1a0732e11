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
L 4 -120 -50 -100 -50 {}
T {A} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
T {A_N} -95 -36 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {VBIAS} -95 24 0 0 0.2 0.2 {}
L 4 100 -50 120 -50 {}
T {Y} 95 -56 0 1 0.2 0.2 {}
L 4 100 -30 120 -30 {}
T {Y_N} 95 -36 0 1 0.2 0.2 {}
L 4 0 -90 0 -70 {}
T {VCC} 5 -68 0 0 0.2 0.2 {}
L 4 0 70 0 90 {}
T {VEE} 5 54 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=A dir=in sim_pinnumber=1}
B 5 -122.5 -32.5 -117.5 -27.5 {name=A_N dir=in sim_pinnumber=2}
B 5 117.5 -52.5 122.5 -47.5 {name=Y dir=out sim_pinnumber=3}
B 5 117.5 -32.5 122.5 -27.5 {name=Y_N dir=out sim_pinnumber=4}
B 5 -2.5 -92.5 2.5 -87.5 {name=VCC dir=inout sim_pinnumber=5}
B 5 -2.5 87.5 2.5 92.5 {name=VEE dir=inout sim_pinnumber=6}
B 5 -122.5 27.5 -117.5 32.5 {name=VBIAS dir=in sim_pinnumber=7}
T {@symname} -95 75 0 0 0.25 0.25 {}
T {@name} -95 -95 0 0 0.25 0.25 {}
T {clock buffer, type II in, type I out} -95 95 0 0 0.15 0.15 {layer=13}
