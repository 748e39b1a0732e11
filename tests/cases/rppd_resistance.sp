rppd resistance: one rppd carrying a load's current, for the swing hand calculation of tests/test_benches.py
* The resistor's top sits at v_top, its body on 0 (VEE), a current i_load flows through it. Prints r_ohm, its
* resistance there. Parameters from the test (stelvo/benchrun.py params): r_w, r_l in um, i_load in A, v_top in V.
VTOP top 0 {v_top}
XR top bot 0 rppd w={r_w * 1e-6} l={r_l * 1e-6} m=1 b=0
ILOAD bot 0 {i_load}
.control
set num_threads=1
op
let r_ohm = (v(top) - v(bot)) / -i(vtop)
print r_ohm
.endc
.end
