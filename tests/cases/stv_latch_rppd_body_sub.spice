* Garbled on purpose (tests/test_netlists.py): stv_latch's simulation form with RL1's body on sub!, as the
* kit's rppd symbol writes it when body=VEE is forgotten (design review O3). The body check must catch it.
.subckt stv_latch D D_N CK CK_N Q Q_N VCC VEE VBIAS
*.PININFO D:I D_N:I CK:I CK_N:I VCC:B VEE:B VBIAS:I Q:O Q_N:O
XRSH VCC p VEE rppd w=1.0e-6 l=1.68e-6 m=1 b=0
XRL1 p Q_N sub! rppd w=1.0e-6 l=3.62e-6 m=1 b=0
XRL2 p Q VEE rppd w=1.0e-6 l=3.62e-6 m=1 b=0
XQ1 Q_N D tail_d VEE npn13G2 Nx=1
XQ2 Q D_N tail_d VEE npn13G2 Nx=1
XQ3 Q_N Q tail_h VEE npn13G2 Nx=1
XQ4 Q Q_N tail_h VEE npn13G2 Nx=1
XQ5 VCC CK tail_d VEE npn13G2 Nx=1
XQ6 VCC CK_N tail_h VEE npn13G2 Nx=1
XM1 tail_d VBIAS VEE VEE sg13_lv_nmos w=20.0u l=1.0u ng=4 m=1
XM2 tail_h VBIAS VEE VEE sg13_lv_nmos w=20.0u l=1.0u ng=4 m=1
.ends
