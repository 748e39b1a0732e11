buf_t1_levels: swing, current and tail node of stv_buf_t1 for both input states, settled from power-up
* Two copies of stv_buf_t1 on one stv_bias, one a state, each with its own VCC source (stv_bias has its own,
* VCCB), so current_ua is the current of that cell alone from VCC:
*   a1: A = 1, Y = 1        a0: A = 0, Y = 0
* One transient from power-up with uic, so no DC operating point is solved, for the reasons given in
* latch_levels and mux2_levels (stv_bias under mismatch). Every supply and every input level ramps from 0 V in
* ramp_time, and stv_bias starts itself (benches/bias_startup.sp). Every figure is read at stop_time, with VBIAS
* and the npn13G2 self-heating settled.
* Each state prints, in this order:
*   swing_mv     = Y - Y_N where Y = 1 is expected, Y_N - Y where Y = 0 is expected: |Y - Y_N| in the
*                  right state, negative in a wrong one
*   current_ua   = current into the cell's VCC pin
*   tail_node_mv = v(x...tail), above VEE
* Then, once a run, swing_drift_mv and current_drift_ua, the largest change of a state's swing_mv and
* current_ua from settle_time to stop_time. No row reads them; they show that the figures have settled.
* stelvo/levels_extremes.py, run by signoff after each run, prints the least and greatest swing_mv and
* current_ua over the states.
* Levels (spec [levels], below {vdd}; tests/test_benches.py checks these .param lines against
* spec/electrical.toml): A, A_N type II. The outputs are type I, which no source here sets. signoff (or
* stelvo/benchrun.py) supplies the models, the temperature, .param vdd and the cells.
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
VT2H t2h 0 PWL(0 0 {ramp_time} {vdd - type2_high_below})
VT2L t2l 0 PWL(0 0 {ramp_time} {vdd - type2_low_below})

*                      A   A_N Y    Y_N    VCC    VEE VBIAS
VCC_A1 vcc_a1 0 PWL(0 0 {ramp_time} {vdd})
xa1                    t2h t2l y_a1 yn_a1  vcc_a1 vee vbias stv_buf_t1
VCC_A0 vcc_a0 0 PWL(0 0 {ramp_time} {vdd})
xa0                    t2l t2h y_a0 yn_a0  vcc_a0 vee vbias stv_buf_t1

.control
set num_threads=1
* The step limit is that of latch_levels, where 0.3 ns failed at -40 C.
tran 1n $&stop_time 0 0.1n uic
let last = length(time) - 1
let early = vecmax((time le settle_time) * vector(length(time)))
let swing_drift_mv = 0
let current_drift_ua = 0

* a1
let swing = (v(y_a1) - v(yn_a1)) * 1e3
let current = -i(vcc_a1) * 1e6
let swing_mv = swing[last]
let current_ua = current[last]
let tail_node_mv = v(xa1.tail)[last] * 1e3
print swing_mv current_ua tail_node_mv
let change = abs(swing_mv - swing[early])
let swing_drift_mv = (swing_drift_mv + change + abs(swing_drift_mv - change)) / 2
let change = abs(current_ua - current[early])
let current_drift_ua = (current_drift_ua + change + abs(current_drift_ua - change)) / 2

* a0
let swing = (v(yn_a0) - v(y_a0)) * 1e3
let current = -i(vcc_a0) * 1e6
let swing_mv = swing[last]
let current_ua = current[last]
let tail_node_mv = v(xa0.tail)[last] * 1e3
print swing_mv current_ua tail_node_mv
let change = abs(swing_mv - swing[early])
let swing_drift_mv = (swing_drift_mv + change + abs(swing_drift_mv - change)) / 2
let change = abs(current_ua - current[early])
let current_drift_ua = (current_drift_ua + change + abs(current_drift_ua - change)) / 2

print swing_drift_mv current_drift_ua
.endc
.end
