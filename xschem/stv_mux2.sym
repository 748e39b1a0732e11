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
L 4 -100 -90 100 -90 {}
L 4 -100 90 100 90 {}
L 4 -100 -90 -100 90 {}
L 4 100 -90 100 90 {}
L 4 -120 -70 -100 -70 {}
T {A} -95 -76 0 0 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
T {A_N} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
T {B} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
T {B_N} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {S} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {S_N} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {VBIAS} -95 44 0 0 0.2 0.2 {}
L 4 100 -70 120 -70 {}
T {Y} 95 -76 0 1 0.2 0.2 {}
L 4 100 -50 120 -50 {}
T {Y_N} 95 -56 0 1 0.2 0.2 {}
L 4 0 -110 0 -90 {}
T {VCC} 5 -88 0 0 0.2 0.2 {}
L 4 0 90 0 110 {}
T {VEE} 5 74 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=A dir=in sim_pinnumber=1}
B 5 -122.5 -52.5 -117.5 -47.5 {name=A_N dir=in sim_pinnumber=2}
B 5 -122.5 -32.5 -117.5 -27.5 {name=B dir=in sim_pinnumber=3}
B 5 -122.5 -12.5 -117.5 -7.5 {name=B_N dir=in sim_pinnumber=4}
B 5 -122.5 7.5 -117.5 12.5 {name=S dir=in sim_pinnumber=5}
B 5 -122.5 27.5 -117.5 32.5 {name=S_N dir=in sim_pinnumber=6}
B 5 117.5 -72.5 122.5 -67.5 {name=Y dir=out sim_pinnumber=7}
B 5 117.5 -52.5 122.5 -47.5 {name=Y_N dir=out sim_pinnumber=8}
B 5 -2.5 -112.5 2.5 -107.5 {name=VCC dir=inout sim_pinnumber=9}
B 5 -2.5 107.5 2.5 112.5 {name=VEE dir=inout sim_pinnumber=10}
B 5 -122.5 47.5 -117.5 52.5 {name=VBIAS dir=in sim_pinnumber=11}
T {@symname} -95 95 0 0 0.25 0.25 {}
T {@name} -95 -115 0 0 0.25 0.25 {}
T {Y = S ? B : A} -95 115 0 0 0.15 0.15 {layer=13}
