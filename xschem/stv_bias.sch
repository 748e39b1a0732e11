v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {stv_bias: VBIAS for every tail (Banba-style reference with a replica loop; docs/stv_bias.md).} -400 -900 0 0 0.3 0.3 {}
T {MP1, MP2 equal PMOS sources into node a (QA1, QA2 Nx=1 || RA) and node b (R2 + QB1..QB8 Nx=4 || RB); the OTA MOA/MOB/MOL1/MOL2/MOT forces a = b.} -400 -870 0 0 0.2 0.2 {}
T {I = (VBE + (RA/R2) dVBE)/RA with dVBE = VT ln 16; RB 3 % shorter than RA keeps b below a at low current. Each QA, QB is its own instance: the kit draws npn area mismatch per instance.} -400 -840 0 0 0.2 0.2 {}
T {MP4 (5 x MP1) feeds the replica: QR (base rb = VCC - 0.22 V from RL1) holds MREF (two tail fingers) at a settled tail node's voltage.} -400 -810 0 0 0.2 0.2 {}
T {MP3 feeds MD, the diode that drives VBIAS; the amplifier MRA/MRB/MRT/MRL/MRO adds current into MD until MREF carries MP4's current (c = cref); MRC compensates.} -400 -780 0 0 0.2 0.2 {}
T {Start-up: MSU1 pulls su high while a is low; MSU3 then pulls pg down; MSU2 (gate a) releases it.} -400 -750 0 0 0.2 0.2 {}
T {Every npn S, nmos B and rppd body on VEE (the substrate). Every pmos B on the NWell, tied to VCC by the ntap1 TAPN under the VCC rail.} -400 -720 0 0 0.2 0.2 {}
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
l=2.0u
w=16.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 -470 50 -470 {lab=a}
C {lab_pin.sym} 50 -470 2 0 {name=l4 sig_type=std_logic lab=a}
N -20 -500 -50 -500 {lab=pg}
C {lab_pin.sym} -50 -500 0 0 {name=l5 sig_type=std_logic lab=pg}
N 20 -530 50 -530 {lab=VCC}
C {lab_pin.sym} 50 -530 2 0 {name=l6 sig_type=std_logic lab=VCC}
N 20 -500 50 -500 {lab=well}
C {lab_pin.sym} 50 -500 2 0 {name=l7 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MP2
l=2.0u
w=16.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 220 -470 250 -470 {lab=b}
C {lab_pin.sym} 250 -470 2 0 {name=l8 sig_type=std_logic lab=b}
N 180 -500 150 -500 {lab=pg}
C {lab_pin.sym} 150 -500 0 0 {name=l9 sig_type=std_logic lab=pg}
N 220 -530 250 -530 {lab=VCC}
C {lab_pin.sym} 250 -530 2 0 {name=l10 sig_type=std_logic lab=VCC}
N 220 -500 250 -500 {lab=well}
C {lab_pin.sym} 250 -500 2 0 {name=l11 sig_type=std_logic lab=well}
C {sg13g2_pr/npn13G2.sym} 400 -500 0 0 {name=QA1
Nx=1
model=npn13G2
spiceprefix=X}
N 420 -530 450 -530 {lab=a}
C {lab_pin.sym} 450 -530 2 0 {name=l12 sig_type=std_logic lab=a}
N 380 -500 350 -500 {lab=a}
C {lab_pin.sym} 350 -500 0 0 {name=l13 sig_type=std_logic lab=a}
N 420 -470 450 -470 {lab=VEE}
C {lab_pin.sym} 450 -470 2 0 {name=l14 sig_type=std_logic lab=VEE}
N 420 -500 450 -500 {lab=VEE}
C {lab_pin.sym} 450 -500 2 0 {name=l15 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 600 -500 0 0 {name=QA2
Nx=1
model=npn13G2
spiceprefix=X}
N 620 -530 650 -530 {lab=a}
C {lab_pin.sym} 650 -530 2 0 {name=l16 sig_type=std_logic lab=a}
N 580 -500 550 -500 {lab=a}
C {lab_pin.sym} 550 -500 0 0 {name=l17 sig_type=std_logic lab=a}
N 620 -470 650 -470 {lab=VEE}
C {lab_pin.sym} 650 -470 2 0 {name=l18 sig_type=std_logic lab=VEE}
N 620 -500 650 -500 {lab=VEE}
C {lab_pin.sym} 650 -500 2 0 {name=l19 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 800 -500 0 0 {name=QB1
Nx=4
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx m=1"
model=npn13G2
spiceprefix=X}
N 820 -530 850 -530 {lab=e}
C {lab_pin.sym} 850 -530 2 0 {name=l20 sig_type=std_logic lab=e}
N 780 -500 750 -500 {lab=e}
C {lab_pin.sym} 750 -500 0 0 {name=l21 sig_type=std_logic lab=e}
N 820 -470 850 -470 {lab=VEE}
C {lab_pin.sym} 850 -470 2 0 {name=l22 sig_type=std_logic lab=VEE}
N 820 -500 850 -500 {lab=VEE}
C {lab_pin.sym} 850 -500 2 0 {name=l23 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1000 -500 0 0 {name=QB2
Nx=4
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx m=1"
model=npn13G2
spiceprefix=X}
N 1020 -530 1050 -530 {lab=e}
C {lab_pin.sym} 1050 -530 2 0 {name=l24 sig_type=std_logic lab=e}
N 980 -500 950 -500 {lab=e}
C {lab_pin.sym} 950 -500 0 0 {name=l25 sig_type=std_logic lab=e}
N 1020 -470 1050 -470 {lab=VEE}
C {lab_pin.sym} 1050 -470 2 0 {name=l26 sig_type=std_logic lab=VEE}
N 1020 -500 1050 -500 {lab=VEE}
C {lab_pin.sym} 1050 -500 2 0 {name=l27 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1200 -500 0 0 {name=QB3
Nx=4
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx m=1"
model=npn13G2
spiceprefix=X}
N 1220 -530 1250 -530 {lab=e}
C {lab_pin.sym} 1250 -530 2 0 {name=l28 sig_type=std_logic lab=e}
N 1180 -500 1150 -500 {lab=e}
C {lab_pin.sym} 1150 -500 0 0 {name=l29 sig_type=std_logic lab=e}
N 1220 -470 1250 -470 {lab=VEE}
C {lab_pin.sym} 1250 -470 2 0 {name=l30 sig_type=std_logic lab=VEE}
N 1220 -500 1250 -500 {lab=VEE}
C {lab_pin.sym} 1250 -500 2 0 {name=l31 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1400 -500 0 0 {name=QB4
Nx=4
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx m=1"
model=npn13G2
spiceprefix=X}
N 1420 -530 1450 -530 {lab=e}
C {lab_pin.sym} 1450 -530 2 0 {name=l32 sig_type=std_logic lab=e}
N 1380 -500 1350 -500 {lab=e}
C {lab_pin.sym} 1350 -500 0 0 {name=l33 sig_type=std_logic lab=e}
N 1420 -470 1450 -470 {lab=VEE}
C {lab_pin.sym} 1450 -470 2 0 {name=l34 sig_type=std_logic lab=VEE}
N 1420 -500 1450 -500 {lab=VEE}
C {lab_pin.sym} 1450 -500 2 0 {name=l35 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=QB5
Nx=4
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx m=1"
model=npn13G2
spiceprefix=X}
N 20 -330 50 -330 {lab=e}
C {lab_pin.sym} 50 -330 2 0 {name=l36 sig_type=std_logic lab=e}
N -20 -300 -50 -300 {lab=e}
C {lab_pin.sym} -50 -300 0 0 {name=l37 sig_type=std_logic lab=e}
N 20 -270 50 -270 {lab=VEE}
C {lab_pin.sym} 50 -270 2 0 {name=l38 sig_type=std_logic lab=VEE}
N 20 -300 50 -300 {lab=VEE}
C {lab_pin.sym} 50 -300 2 0 {name=l39 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 200 -300 0 0 {name=QB6
Nx=4
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx m=1"
model=npn13G2
spiceprefix=X}
N 220 -330 250 -330 {lab=e}
C {lab_pin.sym} 250 -330 2 0 {name=l40 sig_type=std_logic lab=e}
N 180 -300 150 -300 {lab=e}
C {lab_pin.sym} 150 -300 0 0 {name=l41 sig_type=std_logic lab=e}
N 220 -270 250 -270 {lab=VEE}
C {lab_pin.sym} 250 -270 2 0 {name=l42 sig_type=std_logic lab=VEE}
N 220 -300 250 -300 {lab=VEE}
C {lab_pin.sym} 250 -300 2 0 {name=l43 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 400 -300 0 0 {name=QB7
Nx=4
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx m=1"
model=npn13G2
spiceprefix=X}
N 420 -330 450 -330 {lab=e}
C {lab_pin.sym} 450 -330 2 0 {name=l44 sig_type=std_logic lab=e}
N 380 -300 350 -300 {lab=e}
C {lab_pin.sym} 350 -300 0 0 {name=l45 sig_type=std_logic lab=e}
N 420 -270 450 -270 {lab=VEE}
C {lab_pin.sym} 450 -270 2 0 {name=l46 sig_type=std_logic lab=VEE}
N 420 -300 450 -300 {lab=VEE}
C {lab_pin.sym} 450 -300 2 0 {name=l47 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 600 -300 0 0 {name=QB8
Nx=4
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx m=1"
model=npn13G2
spiceprefix=X}
N 620 -330 650 -330 {lab=e}
C {lab_pin.sym} 650 -330 2 0 {name=l48 sig_type=std_logic lab=e}
N 580 -300 550 -300 {lab=e}
C {lab_pin.sym} 550 -300 0 0 {name=l49 sig_type=std_logic lab=e}
N 620 -270 650 -270 {lab=VEE}
C {lab_pin.sym} 650 -270 2 0 {name=l50 sig_type=std_logic lab=VEE}
N 620 -300 650 -300 {lab=VEE}
C {lab_pin.sym} 650 -300 2 0 {name=l51 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=RA
w=1.0e-6
l=105.0e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 800 -330 800 -360 {lab=a}
C {lab_pin.sym} 800 -360 1 0 {name=l52 sig_type=std_logic lab=a}
N 800 -270 800 -240 {lab=VEE}
C {lab_pin.sym} 800 -240 3 0 {name=l53 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 1000 -300 0 0 {name=RB
w=1.0e-6
l=101.8e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 1000 -330 1000 -360 {lab=b}
C {lab_pin.sym} 1000 -360 1 0 {name=l54 sig_type=std_logic lab=b}
N 1000 -270 1000 -240 {lab=VEE}
C {lab_pin.sym} 1000 -240 3 0 {name=l55 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=R2
w=1.0e-6
l=20.8e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 1200 -330 1200 -360 {lab=b}
C {lab_pin.sym} 1200 -360 1 0 {name=l56 sig_type=std_logic lab=b}
N 1200 -270 1200 -240 {lab=e}
C {lab_pin.sym} 1200 -240 3 0 {name=l57 sig_type=std_logic lab=e}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MOB
l=4.0u
w=16.0u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1420 -330 1450 -330 {lab=om}
C {lab_pin.sym} 1450 -330 2 0 {name=l58 sig_type=std_logic lab=om}
N 1380 -300 1350 -300 {lab=b}
C {lab_pin.sym} 1350 -300 0 0 {name=l59 sig_type=std_logic lab=b}
N 1420 -270 1450 -270 {lab=ot}
C {lab_pin.sym} 1450 -270 2 0 {name=l60 sig_type=std_logic lab=ot}
N 1420 -300 1450 -300 {lab=VEE}
C {lab_pin.sym} 1450 -300 2 0 {name=l61 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MOA
l=4.0u
w=16.0u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -130 50 -130 {lab=pg}
C {lab_pin.sym} 50 -130 2 0 {name=l62 sig_type=std_logic lab=pg}
N -20 -100 -50 -100 {lab=a}
C {lab_pin.sym} -50 -100 0 0 {name=l63 sig_type=std_logic lab=a}
N 20 -70 50 -70 {lab=ot}
C {lab_pin.sym} 50 -70 2 0 {name=l64 sig_type=std_logic lab=ot}
N 20 -100 50 -100 {lab=VEE}
C {lab_pin.sym} 50 -100 2 0 {name=l65 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MOL1
l=2.0u
w=4.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 220 -70 250 -70 {lab=om}
C {lab_pin.sym} 250 -70 2 0 {name=l66 sig_type=std_logic lab=om}
N 180 -100 150 -100 {lab=om}
C {lab_pin.sym} 150 -100 0 0 {name=l67 sig_type=std_logic lab=om}
N 220 -130 250 -130 {lab=VCC}
C {lab_pin.sym} 250 -130 2 0 {name=l68 sig_type=std_logic lab=VCC}
N 220 -100 250 -100 {lab=well}
C {lab_pin.sym} 250 -100 2 0 {name=l69 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MOL2
l=2.0u
w=4.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 -70 450 -70 {lab=pg}
C {lab_pin.sym} 450 -70 2 0 {name=l70 sig_type=std_logic lab=pg}
N 380 -100 350 -100 {lab=om}
C {lab_pin.sym} 350 -100 0 0 {name=l71 sig_type=std_logic lab=om}
N 420 -130 450 -130 {lab=VCC}
C {lab_pin.sym} 450 -130 2 0 {name=l72 sig_type=std_logic lab=VCC}
N 420 -100 450 -100 {lab=well}
C {lab_pin.sym} 450 -100 2 0 {name=l73 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MOT
l=1.0u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 620 -130 650 -130 {lab=ot}
C {lab_pin.sym} 650 -130 2 0 {name=l74 sig_type=std_logic lab=ot}
N 580 -100 550 -100 {lab=VBIAS}
C {lab_pin.sym} 550 -100 0 0 {name=l75 sig_type=std_logic lab=VBIAS}
N 620 -70 650 -70 {lab=VEE}
C {lab_pin.sym} 650 -70 2 0 {name=l76 sig_type=std_logic lab=VEE}
N 620 -100 650 -100 {lab=VEE}
C {lab_pin.sym} 650 -100 2 0 {name=l77 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MSU1
l=20.0u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 820 -70 850 -70 {lab=su}
C {lab_pin.sym} 850 -70 2 0 {name=l78 sig_type=std_logic lab=su}
N 780 -100 750 -100 {lab=VEE}
C {lab_pin.sym} 750 -100 0 0 {name=l79 sig_type=std_logic lab=VEE}
N 820 -130 850 -130 {lab=VCC}
C {lab_pin.sym} 850 -130 2 0 {name=l80 sig_type=std_logic lab=VCC}
N 820 -100 850 -100 {lab=well}
C {lab_pin.sym} 850 -100 2 0 {name=l81 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MSU2
l=2.0u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1020 -130 1050 -130 {lab=su}
C {lab_pin.sym} 1050 -130 2 0 {name=l82 sig_type=std_logic lab=su}
N 980 -100 950 -100 {lab=a}
C {lab_pin.sym} 950 -100 0 0 {name=l83 sig_type=std_logic lab=a}
N 1020 -70 1050 -70 {lab=VEE}
C {lab_pin.sym} 1050 -70 2 0 {name=l84 sig_type=std_logic lab=VEE}
N 1020 -100 1050 -100 {lab=VEE}
C {lab_pin.sym} 1050 -100 2 0 {name=l85 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MSU3
l=1.0u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1220 -130 1250 -130 {lab=pg}
C {lab_pin.sym} 1250 -130 2 0 {name=l86 sig_type=std_logic lab=pg}
N 1180 -100 1150 -100 {lab=su}
C {lab_pin.sym} 1150 -100 0 0 {name=l87 sig_type=std_logic lab=su}
N 1220 -70 1250 -70 {lab=VEE}
C {lab_pin.sym} 1250 -70 2 0 {name=l88 sig_type=std_logic lab=VEE}
N 1220 -100 1250 -100 {lab=VEE}
C {lab_pin.sym} 1250 -100 2 0 {name=l89 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MP3
l=2.0u
w=36.0u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1420 -70 1450 -70 {lab=VBIAS}
C {lab_pin.sym} 1450 -70 2 0 {name=l90 sig_type=std_logic lab=VBIAS}
N 1380 -100 1350 -100 {lab=pg}
C {lab_pin.sym} 1350 -100 0 0 {name=l91 sig_type=std_logic lab=pg}
N 1420 -130 1450 -130 {lab=VCC}
C {lab_pin.sym} 1450 -130 2 0 {name=l92 sig_type=std_logic lab=VCC}
N 1420 -100 1450 -100 {lab=well}
C {lab_pin.sym} 1450 -100 2 0 {name=l93 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MD
l=1.0u
w=5.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 70 50 70 {lab=VBIAS}
C {lab_pin.sym} 50 70 2 0 {name=l94 sig_type=std_logic lab=VBIAS}
N -20 100 -50 100 {lab=VBIAS}
C {lab_pin.sym} -50 100 0 0 {name=l95 sig_type=std_logic lab=VBIAS}
N 20 130 50 130 {lab=VEE}
C {lab_pin.sym} 50 130 2 0 {name=l96 sig_type=std_logic lab=VEE}
N 20 100 50 100 {lab=VEE}
C {lab_pin.sym} 50 100 2 0 {name=l97 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP4
l=2.0u
w=80.0u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 220 130 250 130 {lab=c}
C {lab_pin.sym} 250 130 2 0 {name=l98 sig_type=std_logic lab=c}
N 180 100 150 100 {lab=pg}
C {lab_pin.sym} 150 100 0 0 {name=l99 sig_type=std_logic lab=pg}
N 220 70 250 70 {lab=VCC}
C {lab_pin.sym} 250 70 2 0 {name=l100 sig_type=std_logic lab=VCC}
N 220 100 250 100 {lab=well}
C {lab_pin.sym} 250 100 2 0 {name=l101 sig_type=std_logic lab=well}
C {sg13g2_pr/npn13G2.sym} 400 100 0 0 {name=QR
Nx=1
model=npn13G2
spiceprefix=X}
N 420 70 450 70 {lab=c}
C {lab_pin.sym} 450 70 2 0 {name=l102 sig_type=std_logic lab=c}
N 380 100 350 100 {lab=rb}
C {lab_pin.sym} 350 100 0 0 {name=l103 sig_type=std_logic lab=rb}
N 420 130 450 130 {lab=rt}
C {lab_pin.sym} 450 130 2 0 {name=l104 sig_type=std_logic lab=rt}
N 420 100 450 100 {lab=VEE}
C {lab_pin.sym} 450 100 2 0 {name=l105 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MREF
l=1.0u
w=10.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 620 70 650 70 {lab=rt}
C {lab_pin.sym} 650 70 2 0 {name=l106 sig_type=std_logic lab=rt}
N 580 100 550 100 {lab=VBIAS}
C {lab_pin.sym} 550 100 0 0 {name=l107 sig_type=std_logic lab=VBIAS}
N 620 130 650 130 {lab=VEE}
C {lab_pin.sym} 650 130 2 0 {name=l108 sig_type=std_logic lab=VEE}
N 620 100 650 100 {lab=VEE}
C {lab_pin.sym} 650 100 2 0 {name=l109 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=RL1
w=1.0e-6
l=31.8e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 800 70 800 40 {lab=VCC}
C {lab_pin.sym} 800 40 1 0 {name=l110 sig_type=std_logic lab=VCC}
N 800 130 800 160 {lab=rb}
C {lab_pin.sym} 800 160 3 0 {name=l111 sig_type=std_logic lab=rb}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=RL2
w=1.0e-6
l=53.4e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1) * @l + ( 1.081 * ( @w + 6.0e-9 ) + 0.18e-6 ) * @b ) / ( @w + 6.0e-9 ) ) / @m )"}
N 1000 70 1000 40 {lab=rb}
C {lab_pin.sym} 1000 40 1 0 {name=l112 sig_type=std_logic lab=rb}
N 1000 130 1000 160 {lab=cref}
C {lab_pin.sym} 1000 160 3 0 {name=l113 sig_type=std_logic lab=cref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MLS
l=1.0u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1220 70 1250 70 {lab=cref}
C {lab_pin.sym} 1250 70 2 0 {name=l114 sig_type=std_logic lab=cref}
N 1180 100 1150 100 {lab=VBIAS}
C {lab_pin.sym} 1150 100 0 0 {name=l115 sig_type=std_logic lab=VBIAS}
N 1220 130 1250 130 {lab=VEE}
C {lab_pin.sym} 1250 130 2 0 {name=l116 sig_type=std_logic lab=VEE}
N 1220 100 1250 100 {lab=VEE}
C {lab_pin.sym} 1250 100 2 0 {name=l117 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MRA
l=1.0u
w=16.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1420 70 1450 70 {lab=ol}
C {lab_pin.sym} 1450 70 2 0 {name=l118 sig_type=std_logic lab=ol}
N 1380 100 1350 100 {lab=c}
C {lab_pin.sym} 1350 100 0 0 {name=l119 sig_type=std_logic lab=c}
N 1420 130 1450 130 {lab=ort}
C {lab_pin.sym} 1450 130 2 0 {name=l120 sig_type=std_logic lab=ort}
N 1420 100 1450 100 {lab=VEE}
C {lab_pin.sym} 1450 100 2 0 {name=l121 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MRB
l=1.0u
w=16.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 270 50 270 {lab=VCC}
C {lab_pin.sym} 50 270 2 0 {name=l122 sig_type=std_logic lab=VCC}
N -20 300 -50 300 {lab=cref}
C {lab_pin.sym} -50 300 0 0 {name=l123 sig_type=std_logic lab=cref}
N 20 330 50 330 {lab=ort}
C {lab_pin.sym} 50 330 2 0 {name=l124 sig_type=std_logic lab=ort}
N 20 300 50 300 {lab=VEE}
C {lab_pin.sym} 50 300 2 0 {name=l125 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MRT
l=1.0u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 220 270 250 270 {lab=ort}
C {lab_pin.sym} 250 270 2 0 {name=l126 sig_type=std_logic lab=ort}
N 180 300 150 300 {lab=VBIAS}
C {lab_pin.sym} 150 300 0 0 {name=l127 sig_type=std_logic lab=VBIAS}
N 220 330 250 330 {lab=VEE}
C {lab_pin.sym} 250 330 2 0 {name=l128 sig_type=std_logic lab=VEE}
N 220 300 250 300 {lab=VEE}
C {lab_pin.sym} 250 300 2 0 {name=l129 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MRL
l=1.0u
w=8.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 330 450 330 {lab=ol}
C {lab_pin.sym} 450 330 2 0 {name=l130 sig_type=std_logic lab=ol}
N 380 300 350 300 {lab=ol}
C {lab_pin.sym} 350 300 0 0 {name=l131 sig_type=std_logic lab=ol}
N 420 270 450 270 {lab=VCC}
C {lab_pin.sym} 450 270 2 0 {name=l132 sig_type=std_logic lab=VCC}
N 420 300 450 300 {lab=well}
C {lab_pin.sym} 450 300 2 0 {name=l133 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MRO
l=1.0u
w=4.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 620 330 650 330 {lab=VBIAS}
C {lab_pin.sym} 650 330 2 0 {name=l134 sig_type=std_logic lab=VBIAS}
N 580 300 550 300 {lab=ol}
C {lab_pin.sym} 550 300 0 0 {name=l135 sig_type=std_logic lab=ol}
N 620 270 650 270 {lab=VCC}
C {lab_pin.sym} 650 270 2 0 {name=l136 sig_type=std_logic lab=VCC}
N 620 300 650 300 {lab=well}
C {lab_pin.sym} 650 300 2 0 {name=l137 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MRC
l=10.0u
w=10.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 820 270 850 270 {lab=VEE}
C {lab_pin.sym} 850 270 2 0 {name=l138 sig_type=std_logic lab=VEE}
N 780 300 750 300 {lab=c}
C {lab_pin.sym} 750 300 0 0 {name=l139 sig_type=std_logic lab=c}
N 820 330 850 330 {lab=VEE}
C {lab_pin.sym} 850 330 2 0 {name=l140 sig_type=std_logic lab=VEE}
N 820 300 850 300 {lab=VEE}
C {lab_pin.sym} 850 300 2 0 {name=l141 sig_type=std_logic lab=VEE}
C {sg13g2_pr/ntap1.sym} 1000 300 0 0 {name=TAPN
model=ntap1
spiceprefix=X
w=80.6e-6
l=1.0e-6
}
N 1000 270 1000 240 {lab=VCC}
C {lab_pin.sym} 1000 240 1 0 {name=l142 sig_type=std_logic lab=VCC}
N 1000 330 1000 360 {lab=well}
C {lab_pin.sym} 1000 360 3 0 {name=l143 sig_type=std_logic lab=well}
