latch_levels_power_up: the four states of benches/latch_levels.sp, settled from power-up
* The second simulation of benches/latch_levels.sp for tests/test_levels_extremes.py: the same four copies of
* stv_latch on one stv_bias, every supply and input ramped from 0 V with uic, so no operating point is solved
* and stv_bias starts itself. The holding copies are transparent, with D at the value to store, until ck_time,
* when CK rises to its high and CK_N falls to its low. At d_time their D and D_N swap. The figures are read at
* stop_time, with VBIAS and the npn13G2 self-heating settled, and print as the bench prints them, in its state
* order (tr1, tr0, ho1, ho0).
.param type1_high_below = 0.0  type1_low_below = 0.40
.param type2_high_below = 0.20 type2_low_below = 0.60
.param ramp_time = 10n ck_time = 150n d_time = 160n edge_time = 1n
* stv_bias can ring for a few hundred ns after it starts.
.csparam stop_time = 400n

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

* tr1
let swing_mv = (v(q_tr1) - v(qn_tr1))[last] * 1e3
let current_ua = -i(vcc_tr1)[last] * 1e6
let td = v(xtr1.tail_d)[last]
let th = v(xtr1.tail_h)[last]
let tail_node_mv = (td + th - abs(td - th)) / 2 * 1e3
print swing_mv current_ua tail_node_mv

* tr0
let swing_mv = (v(qn_tr0) - v(q_tr0))[last] * 1e3
let current_ua = -i(vcc_tr0)[last] * 1e6
let td = v(xtr0.tail_d)[last]
let th = v(xtr0.tail_h)[last]
let tail_node_mv = (td + th - abs(td - th)) / 2 * 1e3
print swing_mv current_ua tail_node_mv

* ho1
let swing_mv = (v(q_ho1) - v(qn_ho1))[last] * 1e3
let current_ua = -i(vcc_ho1)[last] * 1e6
let td = v(xho1.tail_d)[last]
let th = v(xho1.tail_h)[last]
let tail_node_mv = (td + th - abs(td - th)) / 2 * 1e3
print swing_mv current_ua tail_node_mv

* ho0
let swing_mv = (v(qn_ho0) - v(q_ho0))[last] * 1e3
let current_ua = -i(vcc_ho0)[last] * 1e6
let td = v(xho0.tail_d)[last]
let th = v(xho0.tail_h)[last]
let tail_node_mv = (td + th - abs(td - th)) / 2 * 1e3
print swing_mv current_ua tail_node_mv
.endc
.end
