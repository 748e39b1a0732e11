buf_t1 delay: A to Y of stv_buf_t1 at one slew and load, a second simulation beside the Liberty's
* One stv_buf_t1 on its own stv_bias (VCCB apart from the cell's VCC), load_f on each output. A and A_N are
* equal and opposite straight type II ramps whose 20 % to 80 % time is slew_s: A rises with its 50 % at 1 ns and
* falls with its 50 % at 3 ns. The Liberty's input thresholds are 50 % - k and 50 % + k, so its event comes
* skew_s = k ramps before A's 50 %; each delay runs from there to Y's crossing of output_share of its own
* swing, single-ended. As in the characteriser, an edge's swing runs from the level 20 ps before its input ramp
* starts to the level 20 ps before the next ramp starts (or the end of the run). The time step is 0.5 ps, against
* the characteriser's 2 ps. Prints y_rise_ps and y_fall_ps. Parameters from the test (stelvo/benchrun.py
* params): slew_s and skew_s in s, load_f in F, output_share.
.param type2_high_below = 0.20 type2_low_below = 0.60
.param ramp = {slew_s / 0.6}
.param input_low = {vdd - type2_low_below} input_high = {vdd - type2_high_below}
* The times of the measurements
.csparam before_rise = {1n - slew_s / 1.2 - 20p} before_fall = {3n - slew_s / 1.2 - 20p}
.csparam stop_time = 5.5n end_time = 5.499n
.csparam skew_s = {skew_s} output_share = {output_share}

* supplies
VEE vee 0 0
VCC vcc 0 {vdd}
VCCB vccb 0 {vdd}
xbias vccb vee vbias stv_bias

* input ramps
VA a 0 PWL(0 {input_low} {1n - ramp / 2} {input_low} {1n + ramp / 2} {input_high} {3n - ramp / 2} {input_high}
+ {3n + ramp / 2} {input_low})
VAN a_n 0 PWL(0 {input_high} {1n - ramp / 2} {input_high} {1n + ramp / 2} {input_low} {3n - ramp / 2} {input_low}
+ {3n + ramp / 2} {input_high})

*        A A_N Y Y_N VCC VEE VBIAS
xbuf     a a_n y y_n vcc vee vbias stv_buf_t1
CLY y 0 {load_f}
CLYN y_n 0 {load_f}

.control
set num_threads=1
tran 0.25p $&stop_time 0 0.5p

* settled levels and the middle of each swing
meas tran a_low find v(a) at=$&before_rise
meas tran a_high find v(a) at=$&before_fall
meas tran y_low find v(y) at=$&before_rise
meas tran y_high find v(y) at=$&before_fall
meas tran y_end find v(y) at=$&end_time
let a_middle = (a_low + a_high) / 2
let y_middle_rise = y_low + $&output_share * (y_high - y_low)
let y_middle_fall = y_end + $&output_share * (y_high - y_end)

* crossings
meas tran a_rises when v(a)=$&a_middle rise=1
meas tran a_falls when v(a)=$&a_middle fall=1
meas tran y_rises when v(y)=$&y_middle_rise rise=1
meas tran y_falls when v(y)=$&y_middle_fall fall=1
let y_rise_ps = (y_rises - a_rises + $&skew_s) * 1e12
let y_fall_ps = (y_falls - a_falls + $&skew_s) * 1e12
print y_rise_ps y_fall_ps
.endc
.end
