latch_levels: swing, current and lowest tail node of stv_latch in four settled states, inputs held
* Four copies of stv_latch on one stv_bias, one a state, each with its own VCC source at {vdd} (stv_bias has
* its own, VCCB), so current_ua is the current of that cell alone from VCC.
*   tr1: transparent (CK low), D = 1          tr0: transparent, D = 0
*   ho1: holding (CK high), stored 1, D = 0   ho0: holding, stored 0, D = 1
* DC only. A single operating point puts a holding latch at its balanced (metastable) point, and .nodeset does
* not survive ngspice's gmin stepping here (probe), so the state is stored by a DC sweep of hold, which
* carries each point's solution into the next: at hold = 0 the holding copies are transparent with D at the
* value to store; from 0 to 1 CK rises to its high and CK_N falls to its low; from 1 to 2 D moves to the
* opposite value. The figures are read at hold = 2, a settled DC point with every input at its level.
* Each state prints, in this order:
*   swing_mv     = Q - Q_N where Q = 1 is expected, Q_N - Q where Q = 0 is expected: |Q - Q_N| in the
*                  right state, negative in a lost one
*   current_ua   = current into the cell's VCC pin
*   tail_node_mv = the lower of v(x...tail_d) and v(x...tail_h), above VEE
* Levels (spec [levels], below {vdd}; tests/test_benches.py checks these .param lines against
* spec/electrical.toml): D, D_N type II; CK, CK_N type I. signoff (or stelvo/benchrun.py) supplies the models,
* the temperature, .param vdd and the cells.
.param type1_high_below = 0.0  type1_low_below = 0.40
.param type2_high_below = 0.20 type2_low_below = 0.60

VEE vee 0 0
VCCB vccb 0 {vdd}
xbias vccb vee vbias stv_bias
* The DC solver's gmin ends at 1e-14 S rather than the default 1e-12 S, and no .nodeset guides it. With the
* reworked core the nodeset v(vbias) = 0.6 V, which the old layout needed at tt, 1.65 V, sent gmin stepping
* astray at that point; without it and with this gmin the point was found at every corner and supply of both
* configurations (signoff sim, issue "Use case 1, agreement"). The settled point depends on neither;
* benches/bias_startup.sp shows that stv_bias starts from 0 V.
.option gmin=1e-14

* fixed levels
VT1H t1h 0 {vdd - type1_high_below}
VT1L t1l 0 {vdd - type1_low_below}
VT2H t2h 0 {vdd - type2_high_below}
VT2L t2l 0 {vdd - type2_low_below}

* the swept hold control: 0 transparent, 1 holding, 2 holding with D changed
VHOLD hold 0 0
BCKH ck_h 0 V = {vdd} - type1_low_below + (type1_low_below - type1_high_below) * min(v(hold), 1)
BCKNH ckn_h 0 V = {vdd} - type1_high_below - (type1_low_below - type1_high_below) * min(v(hold), 1)
BDFALL d_fall 0 V = {vdd} - type2_high_below - (type2_low_below - type2_high_below) * max(v(hold) - 1, 0)
BDRISE d_rise 0 V = {vdd} - type2_low_below + (type2_low_below - type2_high_below) * max(v(hold) - 1, 0)

*                        D      D_N    CK    CK_N   Q     Q_N     VCC     VEE VBIAS
VCC_TR1 vcc_tr1 0 {vdd}
xtr1                     t2h    t2l    t1l   t1h    q_tr1 qn_tr1  vcc_tr1 vee vbias stv_latch
VCC_TR0 vcc_tr0 0 {vdd}
xtr0                     t2l    t2h    t1l   t1h    q_tr0 qn_tr0  vcc_tr0 vee vbias stv_latch
VCC_HO1 vcc_ho1 0 {vdd}
xho1                     d_fall d_rise ck_h  ckn_h  q_ho1 qn_ho1  vcc_ho1 vee vbias stv_latch
VCC_HO0 vcc_ho0 0 {vdd}
xho0                     d_rise d_fall ck_h  ckn_h  q_ho0 qn_ho0  vcc_ho0 vee vbias stv_latch

.control
set num_threads=1
dc vhold 0 2 0.05
let last = length(v(hold)) - 1
* tr1
let swing_mv = (v(q_tr1)[last] - v(qn_tr1)[last]) * 1e3
let current_ua = -i(vcc_tr1)[last] * 1e6
let td = v(xtr1.tail_d)[last]
let th = v(xtr1.tail_h)[last]
let tail_node_mv = (td + th - abs(td - th)) / 2 * 1e3
print swing_mv current_ua tail_node_mv
* tr0
let swing_mv = (v(qn_tr0)[last] - v(q_tr0)[last]) * 1e3
let current_ua = -i(vcc_tr0)[last] * 1e6
let td = v(xtr0.tail_d)[last]
let th = v(xtr0.tail_h)[last]
let tail_node_mv = (td + th - abs(td - th)) / 2 * 1e3
print swing_mv current_ua tail_node_mv
* ho1
let swing_mv = (v(q_ho1)[last] - v(qn_ho1)[last]) * 1e3
let current_ua = -i(vcc_ho1)[last] * 1e6
let td = v(xho1.tail_d)[last]
let th = v(xho1.tail_h)[last]
let tail_node_mv = (td + th - abs(td - th)) / 2 * 1e3
print swing_mv current_ua tail_node_mv
* ho0
let swing_mv = (v(qn_ho0)[last] - v(q_ho0)[last]) * 1e3
let current_ua = -i(vcc_ho0)[last] * 1e6
let td = v(xho0.tail_d)[last]
let th = v(xho0.tail_h)[last]
let tail_node_mv = (td + th - abs(td - th)) / 2 * 1e3
print swing_mv current_ua tail_node_mv
.endc
.end
