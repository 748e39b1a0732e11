sg13_lv_nmos gate step: a unit tail's current change per mV of gate voltage, for the vee_sense hand calculation
* A tail-size sg13_lv_nmos, drain at v_drain, source and body on 0, gate at v_gate + 1 mV, v_gate, v_gate - 1 mV
* (three copies). A tail whose source and body rise 1 mV against its gate sees the same as a gate 1 mV lower,
* but for its drain-source voltage, 1 mV less. Prints pct_per_mv = (I(+1 mV) - I(-1 mV)) / (2 mV * I) * 100.
* Parameters from the test: v_gate, v_drain in V, tail_w, tail_l in um, tail_ng.
VD drain 0 {v_drain}
VGU gate_up 0 {v_gate + 1m}
VGM gate_mid 0 {v_gate}
VGD gate_down 0 {v_gate - 1m}
VSU drain d_up 0
VSM drain d_mid 0
VSD drain d_down 0
XMU d_up gate_up 0 0 sg13_lv_nmos w={tail_w * 1e-6} l={tail_l * 1e-6} ng={tail_ng} m=1
XMM d_mid gate_mid 0 0 sg13_lv_nmos w={tail_w * 1e-6} l={tail_l * 1e-6} ng={tail_ng} m=1
XMD d_down gate_down 0 0 sg13_lv_nmos w={tail_w * 1e-6} l={tail_l * 1e-6} ng={tail_ng} m=1
.control
set num_threads=1
op
let pct_per_mv = (i(vsu) - i(vsd)) / (2 * i(vsm)) * 100
print pct_per_mv
.endc
.end
