* A slow stand-in stv_bias for the start-up hand calculation of tests/test_benches.py (a test input, not a bias):
* VBIAS = 0.4 * VCC through R = 1 kOhm into C = 100 pF, tau = 100 ns. C is large against a unit tail's gate
* (about 0.2 pF), so the tail hardly moves tau.
.subckt stv_bias VCC VEE VBIAS
EDIV div VEE VCC VEE 0.4
RSLOW div VBIAS 1k
CSLOW VBIAS VEE 100p
.ends
