latch_levels: swing, current and lowest tail node of stv_latch in four states, settled from a held start
* Four copies of stv_latch on one stv_bias, one a state, each with its own VCC source (stv_bias has its own,
* VCCB), so current_ua is the current of that cell alone from VCC.
*   tr1: transparent (CK low), D = 1          tr0: transparent, D = 0
*   ho1: holding (CK high), stored 1, D = 0   ho0: holding, stored 0, D = 1
* Every supply and input is at its level from the start. A DC operating point is solved with the holding
* copies' outputs held at their stored state, and a short transient from it releases them. Every figure is read
* at stop_time. Start-up from 0 V is judged by bias_startup, not here.
* The start lines below are there because a plain operating point goes wrong. It puts a holding latch at its
* balanced point (Q = Q_N), under mismatch it found no solution in some samples (gmin and source stepping failed in
* stv_bias), and with the first stv_bias it once landed, at -40 C, on a second, low-current state. So every node of
* the cells starts from the nominal solution (.nodeset), and stv_bias from its settled values at tt, 27 C, 1.50 V.
* Nodesets alone cannot keep a stored state, though. Above about 65 C the npn13G2 model's first Newton step fails
* ("The temperature limiting function received NaN"), ngspice goes on by gmin stepping, which drops the nodesets,
* and at ss, 125 C, both holding copies came out balanced. An .ic is held through every step of a transient's
* operating point, gmin stepping too, so the holding copies' outputs take .ic lines instead. Their release at t = 0
* moves them by a few mV, and stv_bias's loop takes some tens of ns to recover from the kick that this gives VBIAS,
* hence stop_time.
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
.csparam settle_time = 60n stop_time = 80n

* supplies
VEE vee 0 0
VCCB vccb 0 {vdd}
xbias vccb vee vbias stv_bias

* fixed levels
VT1H t1h 0 {vdd - type1_high_below}
VT1L t1l 0 {vdd - type1_low_below}
VT2H t2h 0 {vdd - type2_high_below}
VT2L t2l 0 {vdd - type2_low_below}

*                        D      D_N    CK    CK_N   Q     Q_N     VCC     VEE VBIAS
VCC_TR1 vcc_tr1 0 {vdd}
xtr1                     t2h    t2l    t1l   t1h    q_tr1 qn_tr1  vcc_tr1 vee vbias stv_latch
VCC_TR0 vcc_tr0 0 {vdd}
xtr0                     t2l    t2h    t1l   t1h    q_tr0 qn_tr0  vcc_tr0 vee vbias stv_latch
VCC_HO1 vcc_ho1 0 {vdd}
xho1                     t2l    t2h    t1h   t1l    q_ho1 qn_ho1  vcc_ho1 vee vbias stv_latch
VCC_HO0 vcc_ho0 0 {vdd}
xho0                     t2h    t2l    t1h   t1l    q_ho0 qn_ho0  vcc_ho0 vee vbias stv_latch

* Start values. A latch's outputs and its shift node p sit at the type II levels, and each tail node one VBE
* below the base that conducts.
.param vbe = 0.84

* stored states, held until t = 0
.ic v(q_ho1)={vdd - type2_high_below} v(qn_ho1)={vdd - type2_low_below}
.ic v(q_ho0)={vdd - type2_low_below} v(qn_ho0)={vdd - type2_high_below}

* transparent outputs
.nodeset v(q_tr1)={vdd - type2_high_below} v(qn_tr1)={vdd - type2_low_below}
.nodeset v(q_tr0)={vdd - type2_low_below} v(qn_tr0)={vdd - type2_high_below}

* shift and tail nodes
.nodeset v(xtr1.p)={vdd - type2_high_below} v(xtr1.tail_d)={vdd - type2_high_below - vbe}
+ v(xtr1.tail_h)={vdd - type1_high_below - vbe}
.nodeset v(xtr0.p)={vdd - type2_high_below} v(xtr0.tail_d)={vdd - type2_high_below - vbe}
+ v(xtr0.tail_h)={vdd - type1_high_below - vbe}
.nodeset v(xho1.p)={vdd - type2_high_below} v(xho1.tail_d)={vdd - type1_high_below - vbe}
+ v(xho1.tail_h)={vdd - type2_high_below - vbe}
.nodeset v(xho0.p)={vdd - type2_high_below} v(xho0.tail_d)={vdd - type1_high_below - vbe}
+ v(xho0.tail_h)={vdd - type2_high_below - vbe}

* stv_bias settled
.nodeset v(vbias)=0.59 v(xbias.a)=0.72 v(xbias.b)=0.72 v(xbias.e)=0.64 v(xbias.ot)=0.37 v(xbias.su)=0.02
.nodeset v(xbias.pg)={vdd - 0.70} v(xbias.om)={vdd - 0.67} v(xbias.ol)={vdd - 0.61} v(xbias.c)={vdd - 0.53}
.nodeset v(xbias.rb)={vdd - 0.20} v(xbias.cref)={vdd - 0.54} v(xbias.rt)={vdd - 1.02} v(xbias.ort)={vdd - 0.88}

.control
set num_threads=1
tran 1n $&stop_time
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
