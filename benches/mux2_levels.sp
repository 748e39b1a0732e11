mux2_levels: swing, current and lowest tail node of stv_mux2 for both selections, settled from power-up
* Two copies of stv_mux2 on one stv_bias, one a state, each with its own VCC source (stv_bias has its own,
* VCCB), so current_ua is the current of that cell alone from VCC. Both copies see A = 1 and B = 0, so the
* selection alone sets Y:
*   s0: S = 0, Y = A = 1        s1: S = 1, Y = B = 0
* One transient from power-up with uic, so no DC operating point is solved. Under mismatch some samples had
* none (gmin and source stepping failed in stv_bias), and one at -40 C landed on a second, low-current state of
* stv_bias. Every supply and every input level ramps from 0 V in ramp_time, and stv_bias starts itself
* (benches/bias_startup.sp). Every figure is read at stop_time, with VBIAS and the npn13G2 self-heating
* settled.
* Each state prints, in this order:
*   swing_mv     = Y - Y_N where Y = 1 is expected, Y_N - Y where Y = 0 is expected: |Y - Y_N| in the
*                  right state, negative in a wrong one
*   current_ua   = current into the cell's VCC pin
*   tail_node_mv = the lower of v(x...tail_a) and v(x...tail_b), above VEE
* Then, once a run, swing_drift_mv and current_drift_ua, the largest change of a state's swing_mv and
* current_ua from settle_time to stop_time. No row reads them; they show that the figures have settled.
* stelvo/levels_extremes.py, run by signoff after each run, prints the least and greatest swing_mv and
* current_ua over the states.
* Levels (spec [levels], below {vdd}; tests/test_benches.py checks these .param lines against
* spec/electrical.toml): A, A_N, B, B_N type II; S, S_N type I. signoff (or stelvo/benchrun.py) supplies the
* models, the temperature, .param vdd and the cells.
.param type1_high_below = 0.0  type1_low_below = 0.40
.param type2_high_below = 0.20 type2_low_below = 0.60
.param ramp_time = 10n
* The times of the .control part. stv_bias can ring for a few hundred ns after it starts, so the figures
* are read at 400 ns.
.csparam settle_time = 350n stop_time = 400n

* supplies
VEE vee 0 0
VCCB vccb 0 PWL(0 0 {ramp_time} {vdd})
xbias vccb vee vbias stv_bias

* fixed levels
VT1H t1h 0 PWL(0 0 {ramp_time} {vdd - type1_high_below})
VT1L t1l 0 PWL(0 0 {ramp_time} {vdd - type1_low_below})
VT2H t2h 0 PWL(0 0 {ramp_time} {vdd - type2_high_below})
VT2L t2l 0 PWL(0 0 {ramp_time} {vdd - type2_low_below})

*                      A   A_N B   B_N S   S_N Y    Y_N    VCC    VEE VBIAS
VCC_S0 vcc_s0 0 PWL(0 0 {ramp_time} {vdd})
xs0                    t2h t2l t2l t2h t1l t1h y_s0 yn_s0  vcc_s0 vee vbias stv_mux2
VCC_S1 vcc_s1 0 PWL(0 0 {ramp_time} {vdd})
xs1                    t2h t2l t2l t2h t1h t1l y_s1 yn_s1  vcc_s1 vee vbias stv_mux2

.control
set num_threads=1
* The step limit is that of latch_levels, where 0.3 ns failed at -40 C.
tran 1n $&stop_time 0 0.1n uic
let last = length(time) - 1
let early = vecmax((time le settle_time) * vector(length(time)))
let swing_drift_mv = 0
let current_drift_ua = 0

* s0
let swing = (v(y_s0) - v(yn_s0)) * 1e3
let current = -i(vcc_s0) * 1e6
let swing_mv = swing[last]
let current_ua = current[last]
let ta = v(xs0.tail_a)[last]
let tb = v(xs0.tail_b)[last]
let tail_node_mv = (ta + tb - abs(ta - tb)) / 2 * 1e3
print swing_mv current_ua tail_node_mv
let change = abs(swing_mv - swing[early])
let swing_drift_mv = (swing_drift_mv + change + abs(swing_drift_mv - change)) / 2
let change = abs(current_ua - current[early])
let current_drift_ua = (current_drift_ua + change + abs(current_drift_ua - change)) / 2

* s1
let swing = (v(yn_s1) - v(y_s1)) * 1e3
let current = -i(vcc_s1) * 1e6
let swing_mv = swing[last]
let current_ua = current[last]
let ta = v(xs1.tail_a)[last]
let tb = v(xs1.tail_b)[last]
let tail_node_mv = (ta + tb - abs(ta - tb)) / 2 * 1e3
print swing_mv current_ua tail_node_mv
let change = abs(swing_mv - swing[early])
let swing_drift_mv = (swing_drift_mv + change + abs(swing_drift_mv - change)) / 2
let change = abs(current_ua - current[early])
let current_drift_ua = (current_drift_ua + change + abs(current_drift_ua - change)) / 2

print swing_drift_mv current_drift_ua
.endc
.end
