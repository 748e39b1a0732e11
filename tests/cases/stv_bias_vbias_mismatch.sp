stv_bias_vbias_mismatch: VBIAS and one unit tail of stv_bias under the kit's mismatch
* Prints vbias_mv (VBIAS of stv_bias at its operating point) and tail_ua, the current of one tail-size
* sg13_lv_nmos on VBIAS whose drain is a settled tail node, as in benches/bias_ref.sp. It also prints the gm/I of
* stv_bias's replica MREF and of its feed MP4 (mref_gm_per_a, mp4_gm_per_a), which the hand estimate of
* tests/test_bias_mismatch.py takes from the nominal run.
* The test supplies the models (the *_mismatch sections and .option seed for a sample, the plain sections for
* the nominal run), the temperature, .param vdd and stv_bias.
.param type2_high_below = 0.20
.param tail_w = 20u tail_l = 1u tail_ng = 4

VCC vcc 0 {vdd}
VEE vee 0 0
xbias vcc vee vbias stv_bias

* mm_ok=0 keeps the tail and its npn13G2 at their nominal models, so that the spread is stv_bias's alone.
XMT tail vbias vee vee sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng} m=1 mm_ok=0
XQT col base tail vee npn13G2 Nx=1 mm_ok=0
VBASE base 0 {vdd - type2_high_below}
VSENSE vcc col 0

.control
set num_threads=1
op
let vbias_mv = v(vbias) * 1e3
let tail_ua = i(vsense) * 1e6
let mref_gm_per_a = @n.xbias.xmref.nsg13_lv_nmos[gm] / @n.xbias.xmref.nsg13_lv_nmos[ids]
let mp4_gm_per_a = @n.xbias.xmp4.nsg13_lv_pmos[gm] / @n.xbias.xmp4.nsg13_lv_pmos[ids]
print vbias_mv
print tail_ua
print mref_gm_per_a
print mp4_gm_per_a
.endc
.end
