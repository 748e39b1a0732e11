v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {stv_buf_t1: clock buffer, one pair, type II in (A, A_N), type I out (Y, Y_N); Y = A.} -400 -900 0 0 0.3 0.3 {}
T {No level shift (R_SH = 0): the loads hang from VCC, so the outputs sit at VCC and VCC - I_T * R_L. Tail I_T = 400 uA.} -400 -835 0 0 0.2 0.2 {}
T {A high: Q1 takes the tail, Y_N falls, Y stays at VCC. Every rppd body on VEE [O3].} -400 -810 0 0 0.2 0.2 {}
T {No ptap1 here: VEE is the substrate, every body (npn S, nmos B, rppd) is on VEE, and the layout ties the substrate to VEE.} -400 -785 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=A}
N -400 -600 -370 -600 {lab=A}
C {lab_pin.sym} -370 -600 2 0 {name=l1 sig_type=std_logic lab=A}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=A_N}
N -400 -560 -370 -560 {lab=A_N}
C {lab_pin.sym} -370 -560 2 0 {name=l2 sig_type=std_logic lab=A_N}
C {iopin.sym} -430 -520 2 0 {name=p3 lab=VCC}
N -430 -520 -400 -520 {lab=VCC}
C {lab_pin.sym} -400 -520 2 0 {name=l3 sig_type=std_logic lab=VCC}
C {iopin.sym} -430 -480 2 0 {name=p4 lab=VEE}
N -430 -480 -400 -480 {lab=VEE}
C {lab_pin.sym} -400 -480 2 0 {name=l4 sig_type=std_logic lab=VEE}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=VBIAS}
N -400 -440 -370 -440 {lab=VBIAS}
C {lab_pin.sym} -370 -440 2 0 {name=l5 sig_type=std_logic lab=VBIAS}
C {opin.sym} -300 -400 0 0 {name=p6 lab=Y}
N -330 -400 -300 -400 {lab=Y}
C {lab_pin.sym} -330 -400 0 0 {name=l6 sig_type=std_logic lab=Y}
C {opin.sym} -300 -360 0 0 {name=p7 lab=Y_N}
N -330 -360 -300 -360 {lab=Y_N}
C {lab_pin.sym} -330 -360 0 0 {name=l7 sig_type=std_logic lab=Y_N}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=RL1
w=1.0e-6
l=3.62e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 0 -530 0 -560 {lab=VCC}
C {lab_pin.sym} 0 -560 1 0 {name=l8 sig_type=std_logic lab=VCC}
N 0 -470 0 -440 {lab=Y_N}
C {lab_pin.sym} 0 -440 3 0 {name=l9 sig_type=std_logic lab=Y_N}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=RL2
w=1.0e-6
l=3.62e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 200 -530 200 -560 {lab=VCC}
C {lab_pin.sym} 200 -560 1 0 {name=l10 sig_type=std_logic lab=VCC}
N 200 -470 200 -440 {lab=Y}
C {lab_pin.sym} 200 -440 3 0 {name=l11 sig_type=std_logic lab=Y}
C {sg13g2_pr/npn13G2.sym} 400 -500 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
N 420 -530 420 -560 {lab=Y_N}
C {lab_pin.sym} 420 -560 1 0 {name=l12 sig_type=std_logic lab=Y_N}
N 380 -500 350 -500 {lab=A}
C {lab_pin.sym} 350 -500 0 0 {name=l13 sig_type=std_logic lab=A}
N 420 -470 420 -440 {lab=tail}
C {lab_pin.sym} 420 -440 3 0 {name=l14 sig_type=std_logic lab=tail}
N 420 -500 450 -500 {lab=VEE}
C {lab_pin.sym} 450 -500 2 0 {name=l15 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 600 -500 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
N 620 -530 620 -560 {lab=Y}
C {lab_pin.sym} 620 -560 1 0 {name=l16 sig_type=std_logic lab=Y}
N 580 -500 550 -500 {lab=A_N}
C {lab_pin.sym} 550 -500 0 0 {name=l17 sig_type=std_logic lab=A_N}
N 620 -470 620 -440 {lab=tail}
C {lab_pin.sym} 620 -440 3 0 {name=l18 sig_type=std_logic lab=tail}
N 620 -500 650 -500 {lab=VEE}
C {lab_pin.sym} 650 -500 2 0 {name=l19 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=M1
l=1.0u
w=20.0u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 820 -530 820 -560 {lab=tail}
C {lab_pin.sym} 820 -560 1 0 {name=l20 sig_type=std_logic lab=tail}
N 780 -500 750 -500 {lab=VBIAS}
C {lab_pin.sym} 750 -500 0 0 {name=l21 sig_type=std_logic lab=VBIAS}
N 820 -470 820 -440 {lab=VEE}
C {lab_pin.sym} 820 -440 3 0 {name=l22 sig_type=std_logic lab=VEE}
N 820 -500 850 -500 {lab=VEE}
C {lab_pin.sym} 850 -500 2 0 {name=l23 sig_type=std_logic lab=VEE}
