mux2_chain: per-stage differential delay of a chain of stv_mux2 used as buffers
* Seven stv_mux2 in a row on one stv_bias, S low so that each passes A: the first takes complementary 20 ps
* (20 to 80 %) ramps, each drives the next one's A and A_N, and the seventh is only a load. B is held low.
* Each stage's delay is that of a gate driving its own kind. The figures are read between stage 2 and stage 5,
* away from the ideal source and the unloaded end:
*   stage_delay_rise_ps, stage_delay_fall_ps = (crossing of Y5 = Y5_N - crossing of Y2 = Y2_N) / 3, for the
*                                              chain's output rising and falling
*   stage_delay_ps                           = their mean
* Levels (spec [levels], below {vdd}; tests/test_benches.py checks these .param lines against
* spec/electrical.toml): A, A_N, B, B_N type II; S, S_N type I. signoff (or stelvo/benchrun.py) supplies the
* models, the temperature, .param vdd and the cells.
.param type1_high_below = 0.0  type1_low_below = 0.40
.param type2_high_below = 0.20 type2_low_below = 0.60
.param ramp = 33.333p

VEE vee 0 0
VCCB vccb 0 {vdd}
xbias vccb vee vbias stv_bias
VCC vcc 0 {vdd}

VT1H t1h 0 {vdd - type1_high_below}
VT1L t1l 0 {vdd - type1_low_below}
VT2H t2h 0 {vdd - type2_high_below}
VT2L t2l 0 {vdd - type2_low_below}

* the first stage's A: up at 1 ns, down at 2 ns (50 % points)
VA a0 0 pwl(0 {vdd - type2_low_below} {1n - ramp / 2} {vdd - type2_low_below} {1n + ramp / 2} {vdd - type2_high_below}
+ {2n - ramp / 2} {vdd - type2_high_below} {2n + ramp / 2} {vdd - type2_low_below})
VAN an0 0 pwl(0 {vdd - type2_high_below} {1n - ramp / 2} {vdd - type2_high_below} {1n + ramp / 2} {vdd - type2_low_below}
+ {2n - ramp / 2} {vdd - type2_low_below} {2n + ramp / 2} {vdd - type2_high_below})

*                A   A_N  B   B_N S   S_N Y   Y_N  VCC VEE VBIAS
x1               a0  an0  t2l t2h t1l t1h y1  yn1  vcc vee vbias stv_mux2
x2               y1  yn1  t2l t2h t1l t1h y2  yn2  vcc vee vbias stv_mux2
x3               y2  yn2  t2l t2h t1l t1h y3  yn3  vcc vee vbias stv_mux2
x4               y3  yn3  t2l t2h t1l t1h y4  yn4  vcc vee vbias stv_mux2
x5               y4  yn4  t2l t2h t1l t1h y5  yn5  vcc vee vbias stv_mux2
x6               y5  yn5  t2l t2h t1l t1h y6  yn6  vcc vee vbias stv_mux2
x7               y6  yn6  t2l t2h t1l t1h y7  yn7  vcc vee vbias stv_mux2

* differences of the pairs, for the crossings
BD2 d2 0 V = v(y2) - v(yn2)
BD5 d5 0 V = v(y5) - v(yn5)

.control
set num_threads=1
tran 0.5p 3n 0 0.5p
meas tran t2_rise when v(d2)=0 rise=1
meas tran t5_rise when v(d5)=0 rise=1
meas tran t2_fall when v(d2)=0 fall=1
meas tran t5_fall when v(d5)=0 fall=1
let stage_delay_rise_ps = (t5_rise - t2_rise) / 3 * 1e12
let stage_delay_fall_ps = (t5_fall - t2_fall) / 3 * 1e12
let stage_delay_ps = (stage_delay_rise_ps + stage_delay_fall_ps) / 2
print stage_delay_rise_ps stage_delay_fall_ps stage_delay_ps
.endc
.end
