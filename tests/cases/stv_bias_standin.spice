* Stand-in for stv_bias while the real cell is designed (tests and build/dev only; never the product).
* An ideal current.tail_ua (400 uA) from VCC into a diode-connected sg13_lv_nmos of the tail's size
* (devices.tail_nmos: w 20 um, l 1 um, ng 4), so the mirror ratio to a unit tail is 1. tests/test_benches.py
* checks these numbers against spec/electrical.toml.
.subckt stv_bias VCC VEE VBIAS
IREF VCC VBIAS 400u
XMREF VBIAS VBIAS VEE VEE sg13_lv_nmos w=20u l=1u ng=4 m=1
.ends
