* A stand-in for stv_bias in the VBIAS impedance test: 1.5 kOhm in parallel with 0.2 pF from VBIAS to VEE, and
* a 1 MOhm divider from VCC that gives VBIAS a DC level.
.subckt stv_bias VCC VEE VBIAS
RPORT VBIAS VEE 1.5k
CPORT VBIAS VEE 0.2p
RTOP VCC VBIAS 1meg
.ends
