buf_t1_levels: swing, current and tail node of stv_buf_t1 for both input states, from a DC operating point
* Two copies of stv_buf_t1 on one stv_bias, one a state, each with its own VCC source (stv_bias has its own,
* VCCB), so current_ua is the current of that cell alone from VCC:
*   a1: A = 1, Y = 1        a0: A = 0, Y = 0
* Every figure comes from one DC operating point with every supply and input at its level. Start-up from 0 V
* is judged by bias_startup, not here. The .nodeset lines start the solver from the nominal solution, for the
* reasons given in mux2_levels (stv_bias under mismatch): every node of the cells at its expected level, and
* stv_bias at its settled values at tt, 27 C, 1.50 V.
* Each state prints, in this order:
*   swing_mv     = Y - Y_N where Y = 1 is expected, Y_N - Y where Y = 0 is expected: |Y - Y_N| in the
*                  right state, negative in a wrong one
*   current_ua   = current into the cell's VCC pin
*   tail_node_mv = v(x...tail), above VEE
* stelvo/levels_extremes.py, run by signoff after each run, prints the least and greatest swing_mv and
* current_ua over the states.
* Levels (spec [levels], below {vdd}; tests/test_benches.py checks these .param lines against
* spec/electrical.toml): A, A_N type II. The outputs are type I, which no source here sets. signoff (or
* stelvo/benchrun.py) supplies the models, the temperature, .param vdd and the cells.
.param type2_high_below = 0.20 type2_low_below = 0.60

* supplies
VEE vee 0 0
VCCB vccb 0 {vdd}
xbias vccb vee vbias stv_bias

* fixed levels
VT2H t2h 0 {vdd - type2_high_below}
VT2L t2l 0 {vdd - type2_low_below}

*                      A   A_N Y    Y_N    VCC    VEE VBIAS
VCC_A1 vcc_a1 0 {vdd}
xa1                    t2h t2l y_a1 yn_a1  vcc_a1 vee vbias stv_buf_t1
VCC_A0 vcc_a0 0 {vdd}
xa0                    t2l t2h y_a0 yn_a0  vcc_a0 vee vbias stv_buf_t1

* Start values. The outputs swing 0.40 V down from VCC, and the tail node sits one VBE below the type II high.
.param vbe = 0.84 out_swing = 0.40

* outputs and tail nodes
.nodeset v(y_a1)={vdd} v(yn_a1)={vdd - out_swing} v(xa1.tail)={vdd - type2_high_below - vbe}
.nodeset v(y_a0)={vdd - out_swing} v(yn_a0)={vdd} v(xa0.tail)={vdd - type2_high_below - vbe}

* stv_bias settled
.nodeset v(vbias)=0.59 v(xbias.a)=0.72 v(xbias.b)=0.72 v(xbias.e)=0.64 v(xbias.ot)=0.37 v(xbias.su)=0.02
.nodeset v(xbias.pg)={vdd - 0.70} v(xbias.om)={vdd - 0.67} v(xbias.ol)={vdd - 0.61} v(xbias.c)={vdd - 0.53}
.nodeset v(xbias.rb)={vdd - 0.20} v(xbias.cref)={vdd - 0.54} v(xbias.rt)={vdd - 1.02} v(xbias.ort)={vdd - 0.88}

.control
set num_threads=1
op

* a1
let swing_mv = (v(y_a1) - v(yn_a1)) * 1e3
let current_ua = -i(vcc_a1) * 1e6
let tail_node_mv = v(xa1.tail) * 1e3
print swing_mv current_ua tail_node_mv

* a0
let swing_mv = (v(yn_a0) - v(y_a0)) * 1e3
let current_ua = -i(vcc_a0) * 1e6
let tail_node_mv = v(xa0.tail) * 1e3
print swing_mv current_ua tail_node_mv
.endc
.end
