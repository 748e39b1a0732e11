stack_current: VCC current of the stv_stack array, every input held
* stv_stack (stelvo/cells/stv_stack.py) joins every slice's inputs into four ports by type and sense: T1 and T1_N
* (CK, S and their complements), T2 and T2_N (D, A, B and theirs). Its stv_bias cells drive the one VBIAS line
* together. T1 sits low and T2 high, so every latch is transparent with D = 1 and every stv_mux2 passes A = 1.
* Prints current_ua, the current into the array's VCC; stelvo/array_current.py, run by signoff after the run,
* prints it as current_pct of the sum of the slices' nominal currents.
* Levels (spec [levels], below {vdd}; tests/test_benches.py checks these .param lines against
* spec/electrical.toml). signoff (or stelvo/benchrun.py) supplies the models, the temperature, .param vdd and
* the cells.
.param type1_high_below = 0.0  type1_low_below = 0.40
.param type2_high_below = 0.20 type2_low_below = 0.60

VCC vcc 0 {vdd}
VEE vee 0 0
VT1 t1 0 {vdd - type1_low_below}
VT1N t1n 0 {vdd - type1_high_below}
VT2 t2 0 {vdd - type2_high_below}
VT2N t2n 0 {vdd - type2_low_below}
xdut vcc vee vbias t1 t1n t2 t2n stv_stack
* A starting guess for the DC solver only, as in benches/bias_ref.sp.
.nodeset v(vbias)=0.6
* The KLU matrix solver: with ngspice's default one, the operating point of the extracted stv_abut took 117 to
* 725 s a run (gmin stepping failed, then source stepping); with KLU 12 to 49 s, to the same current.
.option klu

.control
set num_threads=1
op
let current_ua = -i(vcc) * 1e6
print current_ua
.endc
.end
