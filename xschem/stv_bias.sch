v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {stv_bias: VBIAS for every tail (Banba-style reference; docs/stv_bias.md).} -400 -900 0 0 0.3 0.3 {}
T {MP1, MP2 equal PMOS sources into node a (QA Nx=1 || RA) and node b (R2 + QB Nx=8 || RB); the OTA MOA/MOB/MOL1/MOL2/MOT forces a = b.} -400 -870 0 0 0.2 0.2 {}
T {I = VBE/RA + VT ln(8)/R2 (RB 3 % shorter than RA keeps b below a at low current); I * rppd is flat in temperature and sheet.} -400 -840 0 0 0.2 0.2 {}
T {MP3 = 2.5 x MP1 feeds MREF (one 5 um finger of a tail, 1/4): VBIAS. MOT (VBIAS) biases the OTA.} -400 -810 0 0 0.2 0.2 {}
T {Start-up: MSU1 pulls su high while a is low; MSU3 then pulls pg down; MSU2 (gate a) releases it.} -400 -780 0 0 0.2 0.2 {}
T {Every npn S, nmos B and rppd body on VEE (the substrate). Every pmos B on the NWell, tied to VCC by the ntap1 TAPN under the VCC rail.} -400 -750 0 0 0.2 0.2 {}
C {iopin.sym} -430 -600 2 0 {name=p1 lab=VCC}
N -430 -600 -400 -600 {lab=VCC}
C {lab_pin.sym} -400 -600 2 0 {name=l1 sig_type=std_logic lab=VCC}
C {iopin.sym} -430 -560 2 0 {name=p2 lab=VEE}
N -430 -560 -400 -560 {lab=VEE}
C {lab_pin.sym} -400 -560 2 0 {name=l2 sig_type=std_logic lab=VEE}
C {opin.sym} -300 -520 0 0 {name=p3 lab=VBIAS}
N -330 -520 -300 -520 {lab=VBIAS}
C {lab_pin.sym} -330 -520 0 0 {name=l3 sig_type=std_logic lab=VBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MP1
l=1.0u
w=8.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 -470 20 -440 {lab=a}
C {lab_pin.sym} 20 -440 3 0 {name=l4 sig_type=std_logic lab=a}
N -20 -500 -50 -500 {lab=pg}
C {lab_pin.sym} -50 -500 0 0 {name=l5 sig_type=std_logic lab=pg}
N 20 -530 20 -560 {lab=VCC}
C {lab_pin.sym} 20 -560 1 0 {name=l6 sig_type=std_logic lab=VCC}
N 20 -500 50 -500 {lab=well}
C {lab_pin.sym} 50 -500 2 0 {name=l7 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MP2
l=1.0u
w=8.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 220 -470 220 -440 {lab=b}
C {lab_pin.sym} 220 -440 3 0 {name=l8 sig_type=std_logic lab=b}
N 180 -500 150 -500 {lab=pg}
C {lab_pin.sym} 150 -500 0 0 {name=l9 sig_type=std_logic lab=pg}
N 220 -530 220 -560 {lab=VCC}
C {lab_pin.sym} 220 -560 1 0 {name=l10 sig_type=std_logic lab=VCC}
N 220 -500 250 -500 {lab=well}
C {lab_pin.sym} 250 -500 2 0 {name=l11 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MP3
l=1.0u
w=20.0u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 -470 420 -440 {lab=VBIAS}
C {lab_pin.sym} 420 -440 3 0 {name=l12 sig_type=std_logic lab=VBIAS}
N 380 -500 350 -500 {lab=pg}
C {lab_pin.sym} 350 -500 0 0 {name=l13 sig_type=std_logic lab=pg}
N 420 -530 420 -560 {lab=VCC}
C {lab_pin.sym} 420 -560 1 0 {name=l14 sig_type=std_logic lab=VCC}
N 420 -500 450 -500 {lab=well}
C {lab_pin.sym} 450 -500 2 0 {name=l15 sig_type=std_logic lab=well}
C {sg13g2_pr/npn13G2.sym} 600 -500 0 0 {name=QA
Nx=1
model=npn13G2
spiceprefix=X}
N 620 -530 620 -560 {lab=a}
C {lab_pin.sym} 620 -560 1 0 {name=l16 sig_type=std_logic lab=a}
N 580 -500 550 -500 {lab=a}
C {lab_pin.sym} 550 -500 0 0 {name=l17 sig_type=std_logic lab=a}
N 620 -470 620 -440 {lab=VEE}
C {lab_pin.sym} 620 -440 3 0 {name=l18 sig_type=std_logic lab=VEE}
N 620 -500 650 -500 {lab=VEE}
C {lab_pin.sym} 650 -500 2 0 {name=l19 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 800 -500 0 0 {name=QB
Nx=8
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx m=1"
model=npn13G2
spiceprefix=X}
N 820 -530 820 -560 {lab=e}
C {lab_pin.sym} 820 -560 1 0 {name=l20 sig_type=std_logic lab=e}
N 780 -500 750 -500 {lab=e}
C {lab_pin.sym} 750 -500 0 0 {name=l21 sig_type=std_logic lab=e}
N 820 -470 820 -440 {lab=VEE}
C {lab_pin.sym} 820 -440 3 0 {name=l22 sig_type=std_logic lab=VEE}
N 820 -500 850 -500 {lab=VEE}
C {lab_pin.sym} 850 -500 2 0 {name=l23 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 1000 -500 0 0 {name=RA
w=1.0e-6
l=97.0e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 1000 -530 1000 -560 {lab=a}
C {lab_pin.sym} 1000 -560 1 0 {name=l24 sig_type=std_logic lab=a}
N 1000 -470 1000 -440 {lab=VEE}
C {lab_pin.sym} 1000 -440 3 0 {name=l25 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RB
w=1.0e-6
l=94.0e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 0 -330 0 -360 {lab=b}
C {lab_pin.sym} 0 -360 1 0 {name=l26 sig_type=std_logic lab=b}
N 0 -270 0 -240 {lab=VEE}
C {lab_pin.sym} 0 -240 3 0 {name=l27 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R2
w=1.0e-6
l=19.0e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 200 -330 200 -360 {lab=b}
C {lab_pin.sym} 200 -360 1 0 {name=l28 sig_type=std_logic lab=b}
N 200 -270 200 -240 {lab=e}
C {lab_pin.sym} 200 -240 3 0 {name=l29 sig_type=std_logic lab=e}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MOB
l=2.0u
w=8.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 -330 420 -360 {lab=om}
C {lab_pin.sym} 420 -360 1 0 {name=l30 sig_type=std_logic lab=om}
N 380 -300 350 -300 {lab=b}
C {lab_pin.sym} 350 -300 0 0 {name=l31 sig_type=std_logic lab=b}
N 420 -270 420 -240 {lab=ot}
C {lab_pin.sym} 420 -240 3 0 {name=l32 sig_type=std_logic lab=ot}
N 420 -300 450 -300 {lab=VEE}
C {lab_pin.sym} 450 -300 2 0 {name=l33 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MOA
l=2.0u
w=8.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 620 -330 620 -360 {lab=pg}
C {lab_pin.sym} 620 -360 1 0 {name=l34 sig_type=std_logic lab=pg}
N 580 -300 550 -300 {lab=a}
C {lab_pin.sym} 550 -300 0 0 {name=l35 sig_type=std_logic lab=a}
N 620 -270 620 -240 {lab=ot}
C {lab_pin.sym} 620 -240 3 0 {name=l36 sig_type=std_logic lab=ot}
N 620 -300 650 -300 {lab=VEE}
C {lab_pin.sym} 650 -300 2 0 {name=l37 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MOL1
l=1.0u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 820 -270 820 -240 {lab=om}
C {lab_pin.sym} 820 -240 3 0 {name=l38 sig_type=std_logic lab=om}
N 780 -300 750 -300 {lab=om}
C {lab_pin.sym} 750 -300 0 0 {name=l39 sig_type=std_logic lab=om}
N 820 -330 820 -360 {lab=VCC}
C {lab_pin.sym} 820 -360 1 0 {name=l40 sig_type=std_logic lab=VCC}
N 820 -300 850 -300 {lab=well}
C {lab_pin.sym} 850 -300 2 0 {name=l41 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MOL2
l=1.0u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1020 -270 1020 -240 {lab=pg}
C {lab_pin.sym} 1020 -240 3 0 {name=l42 sig_type=std_logic lab=pg}
N 980 -300 950 -300 {lab=om}
C {lab_pin.sym} 950 -300 0 0 {name=l43 sig_type=std_logic lab=om}
N 1020 -330 1020 -360 {lab=VCC}
C {lab_pin.sym} 1020 -360 1 0 {name=l44 sig_type=std_logic lab=VCC}
N 1020 -300 1050 -300 {lab=well}
C {lab_pin.sym} 1050 -300 2 0 {name=l45 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MOT
l=1.0u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -130 20 -160 {lab=ot}
C {lab_pin.sym} 20 -160 1 0 {name=l46 sig_type=std_logic lab=ot}
N -20 -100 -50 -100 {lab=VBIAS}
C {lab_pin.sym} -50 -100 0 0 {name=l47 sig_type=std_logic lab=VBIAS}
N 20 -70 20 -40 {lab=VEE}
C {lab_pin.sym} 20 -40 3 0 {name=l48 sig_type=std_logic lab=VEE}
N 20 -100 50 -100 {lab=VEE}
C {lab_pin.sym} 50 -100 2 0 {name=l49 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MREF
l=1.0u
w=5.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 220 -130 220 -160 {lab=VBIAS}
C {lab_pin.sym} 220 -160 1 0 {name=l50 sig_type=std_logic lab=VBIAS}
N 180 -100 150 -100 {lab=VBIAS}
C {lab_pin.sym} 150 -100 0 0 {name=l51 sig_type=std_logic lab=VBIAS}
N 220 -70 220 -40 {lab=VEE}
C {lab_pin.sym} 220 -40 3 0 {name=l52 sig_type=std_logic lab=VEE}
N 220 -100 250 -100 {lab=VEE}
C {lab_pin.sym} 250 -100 2 0 {name=l53 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MSU1
l=20.0u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 -70 420 -40 {lab=su}
C {lab_pin.sym} 420 -40 3 0 {name=l54 sig_type=std_logic lab=su}
N 380 -100 350 -100 {lab=VEE}
C {lab_pin.sym} 350 -100 0 0 {name=l55 sig_type=std_logic lab=VEE}
N 420 -130 420 -160 {lab=VCC}
C {lab_pin.sym} 420 -160 1 0 {name=l56 sig_type=std_logic lab=VCC}
N 420 -100 450 -100 {lab=well}
C {lab_pin.sym} 450 -100 2 0 {name=l57 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MSU2
l=2.0u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 620 -130 620 -160 {lab=su}
C {lab_pin.sym} 620 -160 1 0 {name=l58 sig_type=std_logic lab=su}
N 580 -100 550 -100 {lab=a}
C {lab_pin.sym} 550 -100 0 0 {name=l59 sig_type=std_logic lab=a}
N 620 -70 620 -40 {lab=VEE}
C {lab_pin.sym} 620 -40 3 0 {name=l60 sig_type=std_logic lab=VEE}
N 620 -100 650 -100 {lab=VEE}
C {lab_pin.sym} 650 -100 2 0 {name=l61 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MSU3
l=1.0u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 820 -130 820 -160 {lab=pg}
C {lab_pin.sym} 820 -160 1 0 {name=l62 sig_type=std_logic lab=pg}
N 780 -100 750 -100 {lab=su}
C {lab_pin.sym} 750 -100 0 0 {name=l63 sig_type=std_logic lab=su}
N 820 -70 820 -40 {lab=VEE}
C {lab_pin.sym} 820 -40 3 0 {name=l64 sig_type=std_logic lab=VEE}
N 820 -100 850 -100 {lab=VEE}
C {lab_pin.sym} 850 -100 2 0 {name=l65 sig_type=std_logic lab=VEE}
C {sg13g2_pr/ntap1.sym} 1200 -500 0 0 {name=TAPN
model=ntap1
spiceprefix=X
w=20.65e-6
l=1.0e-6
}
N 1200 -530 1200 -560 {lab=VCC}
C {lab_pin.sym} 1200 -560 1 0 {name=l66 sig_type=std_logic lab=VCC}
N 1200 -470 1200 -440 {lab=well}
C {lab_pin.sym} 1200 -440 3 0 {name=l67 sig_type=std_logic lab=well}
