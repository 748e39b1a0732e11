latch_levels: swing, current and lowest tail node of stv_latch in four states, settled from power-up
* Four copies of stv_latch on one stv_bias, one a state, each with its own VCC source (stv_bias has its own,
* VCCB), so current_ua is the current of that cell alone from VCC.
*   tr1: transparent (CK low), D = 1          tr0: transparent, D = 0
*   ho1: holding (CK high), stored 1, D = 0   ho0: holding, stored 0, D = 1
* One transient from power-up with uic, so no DC operating point is solved. Under mismatch some samples had
* none (gmin and source stepping failed in stv_bias), one at -40 C landed on a second, low-current state of
* stv_bias, and a single operating point puts a holding latch at its balanced point. Every supply and every
* input level ramps from 0 V in ramp_time, and stv_bias starts itself (benches/bias_startup.sp). The holding
* copies are transparent, with D at the value to store, until ck_time, when CK rises to its high and CK_N
* falls to its low; at d_time their D and D_N swap. Every figure is read at stop_time, with every input at its
* level and VBIAS and the npn13G2 self-heating settled.
* Each state prints, in this order:
*   swing_mv     = Q - Q_N where Q = 1 is expected, Q_N - Q where Q = 0 is expected: |Q - Q_N| in the
*                  right state, negative in a lost one
*   current_ua   = current into the cell's VCC pin
*   tail_node_mv = the lower of v(x...tail_d) and v(x...tail_h), above VEE
* Then, once a run, swing_drift_mv and current_drift_ua, the largest change of a state's swing_mv and
* current_ua from settle_time to stop_time. No row reads them; they show that the figures have settled.
* stelvo/levels_extremes.py, run by signoff after each run, prints the least and greatest swing_mv and
* current_ua over the states.
* Levels (spec [levels], below {vdd}; tests/test_benches.py checks these .param lines against
* spec/electrical.toml): D, D_N type II; CK, CK_N type I. signoff (or stelvo/benchrun.py) supplies the models,
* the temperature, .param vdd and the cells.
.param type1_high_below = 0.0  type1_low_below = 0.40
.param type2_high_below = 0.20 type2_low_below = 0.60
.param ramp_time = 10n ck_time = 150n d_time = 160n edge_time = 1n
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

* clock and data of the holding copies
VCKH ck_h 0 PWL(0 0 {ramp_time} {vdd - type1_low_below} {ck_time} {vdd - type1_low_below}
+ {ck_time + edge_time} {vdd - type1_high_below})
VCKNH ckn_h 0 PWL(0 0 {ramp_time} {vdd - type1_high_below} {ck_time} {vdd - type1_high_below}
+ {ck_time + edge_time} {vdd - type1_low_below})
VDFALL d_fall 0 PWL(0 0 {ramp_time} {vdd - type2_high_below} {d_time} {vdd - type2_high_below}
+ {d_time + edge_time} {vdd - type2_low_below})
VDRISE d_rise 0 PWL(0 0 {ramp_time} {vdd - type2_low_below} {d_time} {vdd - type2_low_below}
+ {d_time + edge_time} {vdd - type2_high_below})

*                        D      D_N    CK    CK_N   Q     Q_N     VCC     VEE VBIAS
VCC_TR1 vcc_tr1 0 PWL(0 0 {ramp_time} {vdd})
xtr1                     t2h    t2l    t1l   t1h    q_tr1 qn_tr1  vcc_tr1 vee vbias stv_latch
VCC_TR0 vcc_tr0 0 PWL(0 0 {ramp_time} {vdd})
xtr0                     t2l    t2h    t1l   t1h    q_tr0 qn_tr0  vcc_tr0 vee vbias stv_latch
VCC_HO1 vcc_ho1 0 PWL(0 0 {ramp_time} {vdd})
xho1                     d_fall d_rise ck_h  ckn_h  q_ho1 qn_ho1  vcc_ho1 vee vbias stv_latch
VCC_HO0 vcc_ho0 0 PWL(0 0 {ramp_time} {vdd})
xho0                     d_rise d_fall ck_h  ckn_h  q_ho0 qn_ho0  vcc_ho0 vee vbias stv_latch

.control
set num_threads=1
* The step limit is 0.1 ns because with 0.3 and 0.5 ns some samples at -40 C stopped on "timestep too small"
* as the tails turned on.
tran 1n $&stop_time 0 0.1n uic
let last = length(time) - 1
let early = vecmax((time le settle_time) * vector(length(time)))
let swing_drift_mv = 0
let current_drift_ua = 0

* tr1
let swing = (v(q_tr1) - v(qn_tr1)) * 1e3
let current = -i(vcc_tr1) * 1e6
let swing_mv = swing[last]
let current_ua = current[last]
let td = v(xtr1.tail_d)[last]
let th = v(xtr1.tail_h)[last]
let tail_node_mv = (td + th - abs(td - th)) / 2 * 1e3
print swing_mv current_ua tail_node_mv
let change = abs(swing_mv - swing[early])
let swing_drift_mv = (swing_drift_mv + change + abs(swing_drift_mv - change)) / 2
let change = abs(current_ua - current[early])
let current_drift_ua = (current_drift_ua + change + abs(current_drift_ua - change)) / 2

* tr0
let swing = (v(qn_tr0) - v(q_tr0)) * 1e3
let current = -i(vcc_tr0) * 1e6
let swing_mv = swing[last]
let current_ua = current[last]
let td = v(xtr0.tail_d)[last]
let th = v(xtr0.tail_h)[last]
let tail_node_mv = (td + th - abs(td - th)) / 2 * 1e3
print swing_mv current_ua tail_node_mv
let change = abs(swing_mv - swing[early])
let swing_drift_mv = (swing_drift_mv + change + abs(swing_drift_mv - change)) / 2
let change = abs(current_ua - current[early])
let current_drift_ua = (current_drift_ua + change + abs(current_drift_ua - change)) / 2

* ho1
let swing = (v(q_ho1) - v(qn_ho1)) * 1e3
let current = -i(vcc_ho1) * 1e6
let swing_mv = swing[last]
let current_ua = current[last]
let td = v(xho1.tail_d)[last]
let th = v(xho1.tail_h)[last]
let tail_node_mv = (td + th - abs(td - th)) / 2 * 1e3
print swing_mv current_ua tail_node_mv
let change = abs(swing_mv - swing[early])
let swing_drift_mv = (swing_drift_mv + change + abs(swing_drift_mv - change)) / 2
let change = abs(current_ua - current[early])
let current_drift_ua = (current_drift_ua + change + abs(current_drift_ua - change)) / 2

* ho0
let swing = (v(qn_ho0) - v(q_ho0)) * 1e3
let current = -i(vcc_ho0) * 1e6
let swing_mv = swing[last]
let current_ua = current[last]
let td = v(xho0.tail_d)[last]
let th = v(xho0.tail_h)[last]
let tail_node_mv = (td + th - abs(td - th)) / 2 * 1e3
print swing_mv current_ua tail_node_mv
let change = abs(swing_mv - swing[early])
let swing_drift_mv = (swing_drift_mv + change + abs(swing_drift_mv - change)) / 2
let change = abs(current_ua - current[early])
let current_drift_ua = (current_drift_ua + change + abs(current_drift_ua - change)) / 2

print swing_drift_mv current_drift_ua
.endc
.end
