mux2_levels: swing, current and lowest tail node of stv_mux2 for both selections, from a DC operating point
* Two copies of stv_mux2 on one stv_bias, one a state, each with its own VCC source (stv_bias has its own,
* VCCB), so current_ua is the current of that cell alone from VCC. Both copies see A = 1 and B = 0, so the
* selection alone sets Y:
*   s0: S = 0, Y = A = 1        s1: S = 1, Y = B = 0
* Every figure comes from one DC operating point with every supply and input at its level. Start-up from 0 V
* is judged by bias_startup, not here.
* The .nodeset lines start the solver from the nominal solution, because a plain operating point under mismatch
* found no solution in some samples (gmin and source stepping failed in stv_bias), and with the first stv_bias it
* once landed, at -40 C, on a second, low-current state. Every node of the cells starts at its expected level, and
* stv_bias at its settled values at tt, 27 C, 1.50 V. A nodeset only sets where Newton starts, so the figures are
* those of an exact solution. Above about 65 C the npn13G2 model's first Newton step fails and ngspice goes on by
* gmin stepping without the nodesets. That is harmless here: each copy has one state for its inputs, and a
* low-current stv_bias would show in current_ua.
* Each state prints, in this order:
*   swing_mv     = Y - Y_N where Y = 1 is expected, Y_N - Y where Y = 0 is expected: |Y - Y_N| in the
*                  right state, negative in a wrong one
*   current_ua   = current into the cell's VCC pin
*   tail_node_mv = the lower of v(x...tail_a) and v(x...tail_b), above VEE
* stelvo/levels_extremes.py, run by signoff after each run, prints the least and greatest swing_mv and
* current_ua over the states.
* Levels (spec [levels], below {vdd}; tests/test_benches.py checks these .param lines against
* spec/electrical.toml): A, A_N, B, B_N type II; S, S_N type I. signoff (or stelvo/benchrun.py) supplies the
* models, the temperature, .param vdd and the cells.
.param type1_high_below = 0.0  type1_low_below = 0.40
.param type2_high_below = 0.20 type2_low_below = 0.60

* supplies
VEE vee 0 0
VCCB vccb 0 {vdd}
xbias vccb vee vbias stv_bias

* fixed levels
VT1H t1h 0 {vdd - type1_high_below}
VT1L t1l 0 {vdd - type1_low_below}
VT2H t2h 0 {vdd - type2_high_below}
VT2L t2l 0 {vdd - type2_low_below}

*                      A   A_N B   B_N S   S_N Y    Y_N    VCC    VEE VBIAS
VCC_S0 vcc_s0 0 {vdd}
xs0                    t2h t2l t2l t2h t1l t1h y_s0 yn_s0  vcc_s0 vee vbias stv_mux2
VCC_S1 vcc_s1 0 {vdd}
xs1                    t2h t2l t2l t2h t1h t1l y_s1 yn_s1  vcc_s1 vee vbias stv_mux2

* Start values. The outputs and the shift node p sit at the type II levels, and each tail node one VBE below
* the base that conducts.
.param vbe = 0.84

* outputs
.nodeset v(y_s0)={vdd - type2_high_below} v(yn_s0)={vdd - type2_low_below}
.nodeset v(y_s1)={vdd - type2_low_below} v(yn_s1)={vdd - type2_high_below}

* shift and tail nodes
.nodeset v(xs0.p)={vdd - type2_high_below} v(xs0.tail_a)={vdd - type2_high_below - vbe}
+ v(xs0.tail_b)={vdd - type1_high_below - vbe}
.nodeset v(xs1.p)={vdd - type2_high_below} v(xs1.tail_a)={vdd - type1_high_below - vbe}
+ v(xs1.tail_b)={vdd - type2_high_below - vbe}

* stv_bias settled
.nodeset v(vbias)=0.59 v(xbias.a)=0.72 v(xbias.b)=0.72 v(xbias.e)=0.64 v(xbias.ot)=0.37 v(xbias.su)=0.02
.nodeset v(xbias.pg)={vdd - 0.70} v(xbias.om)={vdd - 0.67} v(xbias.ol)={vdd - 0.61} v(xbias.c)={vdd - 0.53}
.nodeset v(xbias.rb)={vdd - 0.20} v(xbias.cref)={vdd - 0.54} v(xbias.rt)={vdd - 1.02} v(xbias.ort)={vdd - 0.88}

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
