* Garbled on purpose (tests/test_netlists.py): stv_latch's LVS form with RSH's body on sub! (design review O3).
.subckt stv_latch D D_N CK CK_N Q Q_N VCC VEE VBIAS
*.PININFO D:I D_N:I CK:I CK_N:I VCC:B VEE:B VBIAS:I Q:O Q_N:O
RRSH VCC p 504.194831013916 $SUB=sub! $[rppd] w=1.0e-6 l=1.68e-6 b=0 m=1
RRL1 p Q_N 1005.58648111332 $SUB=VEE $[rppd] w=1.0e-6 l=3.62e-6 b=0 m=1
RRL2 p Q 1005.58648111332 $SUB=VEE $[rppd] w=1.0e-6 l=3.62e-6 b=0 m=1
QQ1 Q_N D tail_d VEE npn13G2 le=900e-9 we=70.0n m=1
QQ2 Q D_N tail_d VEE npn13G2 le=900e-9 we=70.0n m=1
QQ3 Q_N Q tail_h VEE npn13G2 le=900e-9 we=70.0n m=1
QQ4 Q Q_N tail_h VEE npn13G2 le=900e-9 we=70.0n m=1
QQ5 VCC CK tail_d VEE npn13G2 le=900e-9 we=70.0n m=1
QQ6 VCC CK_N tail_h VEE npn13G2 le=900e-9 we=70.0n m=1
MM1 tail_d VBIAS VEE VEE sg13_lv_nmos w=20.0u l=1.0u ng=4 m=1
MM2 tail_h VBIAS VEE VEE sg13_lv_nmos w=20.0u l=1.0u ng=4 m=1
.ends
