v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {stv_latch: clock-steered latch, transparent while CK low (Razavi, Ota, Swartz, Fig. 3)} -400 -900 0 0 0.3 0.3 {}
T {CK, CK_N type I; D, D_N, Q, Q_N type II (RSH = RL / 2 drops VCC by I_T * RSH). Tails I_T = 400 uA.} -400 -860 0 0 0.2 0.2 {}
T {CK low: Q6 takes tail_h, Q1/Q2 track D. CK high: Q5 takes tail_d, Q3/Q4 hold. Every rppd body on VEE [O3].} -400 -835 0 0 0.2 0.2 {}
T {No ptap1 here: VEE is the substrate, every body (npn S, nmos B, rppd) is on VEE, and the layout ties the substrate to VEE.} -400 -810 0 0 0.2 0.2 {}
T {The kit's KLayout deck extracts no ptap1 whose two sides are both VEE, so one drawn here would fail LVS (probe, stelvo/netlists.py).} -400 -785 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=D}
N -400 -600 -370 -600 {lab=D}
C {lab_pin.sym} -370 -600 2 0 {name=l1 sig_type=std_logic lab=D}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=D_N}
N -400 -560 -370 -560 {lab=D_N}
C {lab_pin.sym} -370 -560 2 0 {name=l2 sig_type=std_logic lab=D_N}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=CK}
N -400 -520 -370 -520 {lab=CK}
C {lab_pin.sym} -370 -520 2 0 {name=l3 sig_type=std_logic lab=CK}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=CK_N}
N -400 -480 -370 -480 {lab=CK_N}
C {lab_pin.sym} -370 -480 2 0 {name=l4 sig_type=std_logic lab=CK_N}
C {iopin.sym} -430 -400 2 0 {name=p5 lab=VCC}
N -430 -400 -400 -400 {lab=VCC}
C {lab_pin.sym} -400 -400 2 0 {name=l5 sig_type=std_logic lab=VCC}
C {iopin.sym} -430 -360 2 0 {name=p6 lab=VEE}
N -430 -360 -400 -360 {lab=VEE}
C {lab_pin.sym} -400 -360 2 0 {name=l6 sig_type=std_logic lab=VEE}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=VBIAS}
N -400 -320 -370 -320 {lab=VBIAS}
C {lab_pin.sym} -370 -320 2 0 {name=l7 sig_type=std_logic lab=VBIAS}
C {opin.sym} 1500 -600 0 0 {name=p8 lab=Q}
N 1500 -600 1470 -600 {lab=Q}
C {lab_pin.sym} 1470 -600 0 0 {name=l8 sig_type=std_logic lab=Q}
C {opin.sym} 1500 -560 0 0 {name=p9 lab=Q_N}
N 1500 -560 1470 -560 {lab=Q_N}
C {lab_pin.sym} 1470 -560 0 0 {name=l9 sig_type=std_logic lab=Q_N}
C {sg13g2_pr/rppd.sym} 400 -700 0 0 {name=RSH
w=1.0e-6
l=1.68e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 400 -730 400 -760 {lab=VCC}
C {lab_pin.sym} 400 -760 1 0 {name=l10 sig_type=std_logic lab=VCC}
N 400 -670 400 -640 {lab=p}
C {lab_pin.sym} 400 -640 3 0 {name=l11 sig_type=std_logic lab=p}
C {sg13g2_pr/rppd.sym} 200 -540 0 0 {name=RL1
w=1.0e-6
l=3.62e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 200 -570 200 -600 {lab=p}
C {lab_pin.sym} 200 -600 1 0 {name=l12 sig_type=std_logic lab=p}
N 200 -510 200 -480 {lab=Q_N}
C {lab_pin.sym} 200 -480 3 0 {name=l13 sig_type=std_logic lab=Q_N}
C {sg13g2_pr/rppd.sym} 600 -540 0 0 {name=RL2
w=1.0e-6
l=3.62e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 600 -570 600 -600 {lab=p}
C {lab_pin.sym} 600 -600 1 0 {name=l14 sig_type=std_logic lab=p}
N 600 -510 600 -480 {lab=Q}
C {lab_pin.sym} 600 -480 3 0 {name=l15 sig_type=std_logic lab=Q}
C {sg13g2_pr/npn13G2.sym} 100 -300 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
N 120 -330 120 -360 {lab=Q_N}
C {lab_pin.sym} 120 -360 1 0 {name=l16 sig_type=std_logic lab=Q_N}
N 80 -300 50 -300 {lab=D}
C {lab_pin.sym} 50 -300 0 0 {name=l17 sig_type=std_logic lab=D}
N 120 -270 120 -240 {lab=tail_d}
C {lab_pin.sym} 120 -240 3 0 {name=l18 sig_type=std_logic lab=tail_d}
N 120 -300 150 -300 {lab=VEE}
C {lab_pin.sym} 150 -300 2 0 {name=l19 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 300 -300 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
N 320 -330 320 -360 {lab=Q}
C {lab_pin.sym} 320 -360 1 0 {name=l20 sig_type=std_logic lab=Q}
N 280 -300 250 -300 {lab=D_N}
C {lab_pin.sym} 250 -300 0 0 {name=l21 sig_type=std_logic lab=D_N}
N 320 -270 320 -240 {lab=tail_d}
C {lab_pin.sym} 320 -240 3 0 {name=l22 sig_type=std_logic lab=tail_d}
N 320 -300 350 -300 {lab=VEE}
C {lab_pin.sym} 350 -300 2 0 {name=l23 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 600 -300 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1}
N 620 -330 620 -360 {lab=Q_N}
C {lab_pin.sym} 620 -360 1 0 {name=l24 sig_type=std_logic lab=Q_N}
N 580 -300 550 -300 {lab=Q}
C {lab_pin.sym} 550 -300 0 0 {name=l25 sig_type=std_logic lab=Q}
N 620 -270 620 -240 {lab=tail_h}
C {lab_pin.sym} 620 -240 3 0 {name=l26 sig_type=std_logic lab=tail_h}
N 620 -300 650 -300 {lab=VEE}
C {lab_pin.sym} 650 -300 2 0 {name=l27 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 800 -300 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1}
N 820 -330 820 -360 {lab=Q}
C {lab_pin.sym} 820 -360 1 0 {name=l28 sig_type=std_logic lab=Q}
N 780 -300 750 -300 {lab=Q_N}
C {lab_pin.sym} 750 -300 0 0 {name=l29 sig_type=std_logic lab=Q_N}
N 820 -270 820 -240 {lab=tail_h}
C {lab_pin.sym} 820 -240 3 0 {name=l30 sig_type=std_logic lab=tail_h}
N 820 -300 850 -300 {lab=VEE}
C {lab_pin.sym} 850 -300 2 0 {name=l31 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1050 -300 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=1}
N 1070 -330 1070 -360 {lab=VCC}
C {lab_pin.sym} 1070 -360 1 0 {name=l32 sig_type=std_logic lab=VCC}
N 1030 -300 1000 -300 {lab=CK}
C {lab_pin.sym} 1000 -300 0 0 {name=l33 sig_type=std_logic lab=CK}
N 1070 -270 1070 -240 {lab=tail_d}
C {lab_pin.sym} 1070 -240 3 0 {name=l34 sig_type=std_logic lab=tail_d}
N 1070 -300 1100 -300 {lab=VEE}
C {lab_pin.sym} 1100 -300 2 0 {name=l35 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1250 -300 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=1}
N 1270 -330 1270 -360 {lab=VCC}
C {lab_pin.sym} 1270 -360 1 0 {name=l36 sig_type=std_logic lab=VCC}
N 1230 -300 1200 -300 {lab=CK_N}
C {lab_pin.sym} 1200 -300 0 0 {name=l37 sig_type=std_logic lab=CK_N}
N 1270 -270 1270 -240 {lab=tail_h}
C {lab_pin.sym} 1270 -240 3 0 {name=l38 sig_type=std_logic lab=tail_h}
N 1270 -300 1300 -300 {lab=VEE}
C {lab_pin.sym} 1300 -300 2 0 {name=l39 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=M1
l=1.0u
w=20.0u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 220 -90 220 -120 {lab=tail_d}
C {lab_pin.sym} 220 -120 1 0 {name=l40 sig_type=std_logic lab=tail_d}
N 180 -60 150 -60 {lab=VBIAS}
C {lab_pin.sym} 150 -60 0 0 {name=l41 sig_type=std_logic lab=VBIAS}
N 220 -30 220 0 {lab=VEE}
C {lab_pin.sym} 220 0 3 0 {name=l42 sig_type=std_logic lab=VEE}
N 220 -60 250 -60 {lab=VEE}
C {lab_pin.sym} 250 -60 2 0 {name=l43 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=M2
l=1.0u
w=20.0u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 720 -90 720 -120 {lab=tail_h}
C {lab_pin.sym} 720 -120 1 0 {name=l44 sig_type=std_logic lab=tail_h}
N 680 -60 650 -60 {lab=VBIAS}
C {lab_pin.sym} 650 -60 0 0 {name=l45 sig_type=std_logic lab=VBIAS}
N 720 -30 720 0 {lab=VEE}
C {lab_pin.sym} 720 0 3 0 {name=l46 sig_type=std_logic lab=VEE}
N 720 -60 750 -60 {lab=VEE}
C {lab_pin.sym} 750 -60 2 0 {name=l47 sig_type=std_logic lab=VEE}
