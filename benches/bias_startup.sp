bias_startup: stv_bias starting from 0 V as VCC ramps to {vdd} in 10 ns
* stv_bias and one unit tail as in bias_ref (tail-size sg13_lv_nmos on VBIAS, its drain on a settled tail node:
* an npn13G2 with its base 0.20 V below VCC, the type II high, and its collector on VCC through a 0 V source
* that reads the current). VCC ramps from 0 to {vdd} in ramp_time; the base follows VCC.
* First an operating point at VCC = {vdd} (VCC's DC value) gives VBIAS's settled value; then a transient from
* the operating point at VCC = 0 (the ramp's start) runs to stop_time. Prints:
*   vbias_err_pct = |VBIAS(stop_time) - VBIAS(settled)| / VBIAS(settled) * 100
*   startup_ns    = the last time VBIAS is more than 1 % from its settled value, less ramp_time, in ns; 0 when
*                   it is within 1 % from the ramp's end on. A VBIAS still outside at stop_time gives the whole
*                   run after the ramp, and vbias_err_pct shows it.
*   tail_ua       = the tail's current at stop_time
* The time resolution is the step limit, 0.1 ns. signoff (or stelvo/benchrun.py) supplies the models, the
* temperature, .param vdd and the cells. tests/test_benches.py checks the .param lines against spec.
.param type2_high_below = 0.20
.param tail_w = 20u tail_l = 1u tail_ng = 4
.param ramp_time = 10n stop_time = 500n band_pct = 1
* the same three as vectors for the .control part
.csparam ramp_time = 10n stop_time = 500n band_pct = 1

VCC vcc 0 DC {vdd} PWL(0 0 {ramp_time} {vdd})
VEE vee 0 0
xbias vcc vee vbias stv_bias

XMT tail vbias vee vee sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng} m=1
XQT col base tail vee npn13G2 Nx=1
VBASE vcc base {type2_high_below}
VSENSE vcc col 0

.control
set num_threads=1
op
* the settled value crosses into the transient's plot as a variable (6 digits)
let vbias_op = v(vbias)
set vbias_settled = "$&vbias_op"
tran 0.1n $&stop_time 0 0.1n
let last = length(time) - 1
let vbias_settled = $vbias_settled
let vbias_err_pct = abs(v(vbias)[last] - vbias_settled) / vbias_settled * 100
let outside = abs(v(vbias) - vbias_settled) gt (band_pct / 100 * vbias_settled)
let after_ramp_ns = (vecmax(outside * time) - ramp_time) * 1e9
let startup_ns = (after_ramp_ns + abs(after_ramp_ns)) / 2
let tail_ua = i(vsense)[last] * 1e6
print vbias_err_pct startup_ns tail_ua
.endc
.end
