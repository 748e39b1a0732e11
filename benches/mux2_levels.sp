mux2_levels: swing, current and lowest tail node of stv_mux2 for both selections, inputs held
* One DC operating point. Two copies of stv_mux2 on one stv_bias, one a state, each with its own VCC source
* at {vdd} (stv_bias has its own, VCCB), so current_ua is the current of that cell alone from VCC. Both copies
* see A = 1 and B = 0, so the selection alone sets Y:
*   s0: S = 0, Y = A = 1        s1: S = 1, Y = B = 0
* Each state prints, in this order:
*   swing_mv     = Y - Y_N where Y = 1 is expected, Y_N - Y where Y = 0 is expected: |Y - Y_N| in the
*                  right state, negative in a wrong one
*   current_ua   = current into the cell's VCC pin
*   tail_node_mv = the lower of v(x...tail_a) and v(x...tail_b), above VEE
* Levels (spec [levels], below {vdd}; tests/test_benches.py checks these .param lines against
* spec/electrical.toml): A, A_N, B, B_N type II; S, S_N type I. signoff (or stelvo/benchrun.py) supplies the
* models, the temperature, .param vdd and the cells.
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

VT1H t1h 0 {vdd - type1_high_below}
VT1L t1l 0 {vdd - type1_low_below}
VT2H t2h 0 {vdd - type2_high_below}
VT2L t2l 0 {vdd - type2_low_below}

*                      A   A_N B   B_N S   S_N Y    Y_N    VCC    VEE VBIAS
VCC_S0 vcc_s0 0 {vdd}
xs0                    t2h t2l t2l t2h t1l t1h y_s0 yn_s0  vcc_s0 vee vbias stv_mux2
VCC_S1 vcc_s1 0 {vdd}
xs1                    t2h t2l t2l t2h t1h t1l y_s1 yn_s1  vcc_s1 vee vbias stv_mux2

.control
set num_threads=1
op
* s0
let swing_mv = (v(y_s0) - v(yn_s0)) * 1e3
let current_ua = -i(vcc_s0) * 1e6
let ta = v(xs0.tail_a)
let tb = v(xs0.tail_b)
let tail_node_mv = (ta + tb - abs(ta - tb)) / 2 * 1e3
print swing_mv current_ua tail_node_mv
* s1
let swing_mv = (v(yn_s1) - v(y_s1)) * 1e3
let current_ua = -i(vcc_s1) * 1e6
let ta = v(xs1.tail_a)
let tb = v(xs1.tail_b)
let tail_node_mv = (ta + tb - abs(ta - tb)) / 2 * 1e3
print swing_mv current_ua tail_node_mv
.endc
.end
