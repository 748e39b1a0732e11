stv_bias reference current: the current of its replica MREF, for the mirror-ratio hand calculation
* Runs on a copy of stv_bias.spice into which tests/test_benches.py put VREFSENSE, a 0 V source in MREF's drain
* lead (a test probe, not a fault). Prints ref_ua.
VCC vcc 0 {vdd}
VEE vee 0 0
xbias vcc vee vbias stv_bias
.control
set num_threads=1
op
let ref_ua = i(v.xbias.vrefsense) * 1e6
print ref_ua
.endc
.end
