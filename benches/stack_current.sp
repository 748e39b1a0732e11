stack_current: VCC current of the stv_stack array, every input held, settled from power-up
* stv_stack (stelvo/cells/stv_stack.py) joins every slice's inputs into four ports by type and sense: T1 and T1_N
* (CK, S and their complements), T2 and T2_N (D, A, B and theirs). Its stv_bias cells drive the one VBIAS line
* together. T1 sits low and T2 high, so every latch is transparent with D = 1 and every stv_mux2 passes A = 1.
* One transient from power-up with uic: the DC operating point of the extracted array
* failed at ss_cold, 1.50 V (gmin and source stepping, `make cold` in the issue "Use case 1, abutment"). Every
* supply and input level ramps from 0 V in ramp_time, and the stv_bias cells start themselves.
* Prints current_ua, the current into the array's VCC at stop_time, and current_drift_ua, its change from
* settle_time, which no row reads. stelvo/array_current.py, run by signoff after the run, prints current_ua as
* current_pct of the sum of the slices' nominal currents.
* Levels (spec [levels], below {vdd}; tests/test_benches.py checks these .param lines against
* spec/electrical.toml). signoff (or stelvo/benchrun.py) supplies the models, the temperature, .param vdd and
* the cells.
.param type1_high_below = 0.0  type1_low_below = 0.40
.param type2_high_below = 0.20 type2_low_below = 0.60
.param ramp_time = 10n
* stv_bias can ring for a few hundred ns after it starts.
.csparam settle_time = 350n stop_time = 400n

VEE vee 0 0
VCC vcc 0 PWL(0 0 {ramp_time} {vdd})
VT1 t1 0 PWL(0 0 {ramp_time} {vdd - type1_low_below})
VT1N t1n 0 PWL(0 0 {ramp_time} {vdd - type1_high_below})
VT2 t2 0 PWL(0 0 {ramp_time} {vdd - type2_high_below})
VT2N t2n 0 PWL(0 0 {ramp_time} {vdd - type2_low_below})
xdut vcc vee vbias t1 t1n t2 t2n stv_stack
* The KLU matrix solver: a run of the extracted stv_abut at ss_cold, 1.50 V took 142 s with it and 199 s with
* ngspice's default one.
.option klu

.control
set num_threads=1
tran 1n $&stop_time 0 0.1n uic
let last = length(time) - 1
let early = vecmax((time le settle_time) * vector(length(time)))
let current = -i(vcc) * 1e6
let current_ua = current[last]
let current_drift_ua = abs(current_ua - current[early])
print current_ua current_drift_ua
.endc
.end
