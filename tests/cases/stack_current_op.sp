stack_current_op: VCC current of the stv_stack array from a DC operating point, every input held
* The second simulation of benches/stack_current.sp for tests/test_arrays.py: the same sources at their settled
* levels, solved as one operating point instead of a transient from power-up.
.param type1_high_below = 0.0  type1_low_below = 0.40
.param type2_high_below = 0.20 type2_low_below = 0.60

VEE vee 0 0
VCC vcc 0 {vdd}
VT1 t1 0 {vdd - type1_low_below}
VT1N t1n 0 {vdd - type1_high_below}
VT2 t2 0 {vdd - type2_high_below}
VT2N t2n 0 {vdd - type2_low_below}
xdut vcc vee vbias t1 t1n t2 t2n stv_stack
.nodeset v(vbias)=0.6
.option klu

.control
set num_threads=1
op
let current_ua = -i(vcc) * 1e6
print current_ua
.endc
.end
