vee_sense: tail current change per mV of VEE between a tail and stv_bias
* Three unit tails (tail-size sg13_lv_nmos, spec devices.tail_nmos) on VBIAS of one stv_bias, each as in
* bias_ref: its drain on a settled tail node (an npn13G2 with its base at the type II high, VCC - 0.20 V, and
* its collector on VCC through a 0 V source that reads the current). The tails' VEE, source and body together
* (a tail's body is the substrate tied at its own VEE), sits at VEE + 1 mV (tail up), VEE (tail mid) and
* VEE - 1 mV (tail down), set by a source in the tail's VEE lead.
* Prints tail_pct_per_mv = (I_down - I_up) / (2 mV * I_mid) * 100: the mean of the two directions' change
* in % per mV, positive when the current falls as the tail's VEE rises above stv_bias's. Architecture 1.7
* expects about 1.3 %/mV at Vov 0.15 V. Also prints tail_ua, the current of the middle tail, and vbias_mv and
* drain_mv, its gate and drain voltages (for the second simulation of tests/test_benches.py).
* signoff (or stelvo/benchrun.py) supplies the models, the temperature, .param vdd and the cells.
.param type2_high_below = 0.20
.param tail_w = 20u tail_l = 1u tail_ng = 4
.param shift = 1m

VCC vcc 0 {vdd}
VEE vee 0 0
xbias vcc vee vbias stv_bias
* A starting guess for the DC solver only: with the extracted stv_bias and several cells on it, the operating
* point at tt, 1.65 V did not converge without it (signoff run in the issue "Use case 1, bias"). The settled
* point does not depend on it; benches/bias_startup.sp, which has none, shows that stv_bias starts from 0 V.
.nodeset v(vbias)=0.6
VBASE base 0 {vdd - type2_high_below}

VSHUP vee_up vee {shift}
XMUP tail_up vbias vee_up vee_up sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng} m=1
XQUP col_up base tail_up vee npn13G2 Nx=1
VSENSEUP vcc col_up 0

XMMID tail_mid vbias vee vee sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng} m=1
XQMID col_mid base tail_mid vee npn13G2 Nx=1
VSENSEMID vcc col_mid 0

VSHDOWN vee vee_down {shift}
XMDOWN tail_down vbias vee_down vee_down sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng} m=1
XQDOWN col_down base tail_down vee npn13G2 Nx=1
VSENSEDOWN vcc col_down 0

.control
set num_threads=1
op
let i_up = i(vsenseup)
let i_mid = i(vsensemid)
let i_down = i(vsensedown)
let shift_mv = v(vee_up) * 1e3
let tail_pct_per_mv = (i_down - i_up) / (2 * shift_mv * i_mid) * 100
let tail_ua = i_mid * 1e6
let vbias_mv = v(vbias) * 1e3
let drain_mv = v(tail_mid) * 1e3
print tail_pct_per_mv tail_ua vbias_mv drain_mv
.endc
.end
