npn13G2 VBE: one transistor as a tail's conducting one, for the tail node hand calculation of tests/test_benches.py
* Collector on VCC ({vdd}), base at vdd - base_below, emitter pulled to 0 by i_tail. Prints vbe_mv and
* emitter_mv, the tail node that this base and current give. Parameters from the test: base_below in V, i_tail
* in A.
VCC vcc 0 {vdd}
VBASE base 0 {vdd - base_below}
XQ vcc base emitter 0 npn13G2 Nx=1
ITAIL emitter 0 {i_tail}
.control
set num_threads=1
op
let vbe_mv = (v(base) - v(emitter)) * 1e3
let emitter_mv = v(emitter) * 1e3
print vbe_mv emitter_mv
.endc
.end
