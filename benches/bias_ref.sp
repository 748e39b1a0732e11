bias_ref: one unit tail on VBIAS from stv_bias
* Prints tail_ua, the current of one tail-size sg13_lv_nmos (spec devices.tail_nmos) whose gate is on VBIAS of
* stv_bias. Its drain is a settled tail node made as in a cell: an npn13G2 (Nx = 1) with its base at the type II
* high (VCC - 0.20 V) and its collector on VCC through the 0 V source VSENSE, which reads the current. The
* collector current is the tail current less the npn13G2's base current (beta above 100: under 1%).
* signoff (or stelvo/benchrun.py) supplies the models, the temperature, .param vdd and the cells.
* tests/test_benches.py checks the .param lines against spec/electrical.toml (type II high, devices.tail_nmos).
.param type2_high_below = 0.20
.param tail_w = 20u tail_l = 1u tail_ng = 4

VCC vcc 0 {vdd}
VEE vee 0 0
xbias vcc vee vbias stv_bias
* A starting guess for the DC solver only: with the extracted stv_bias and several cells on it, the operating
* point at tt, 1.65 V did not converge without it (signoff run in the issue "Use case 1, bias"). The settled
* point does not depend on it; benches/bias_startup.sp, which has none, shows that stv_bias starts from 0 V.
.nodeset v(vbias)=0.6

XMT tail vbias vee vee sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng} m=1
XQT col base tail vee npn13G2 Nx=1
VBASE base 0 {vdd - type2_high_below}
VSENSE vcc col 0

.control
set num_threads=1
op
let tail_ua = i(vsense) * 1e6
print tail_ua
.endc
.end
