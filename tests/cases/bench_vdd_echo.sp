bench test input: prints the supply and the temperature that the runner set
VCC vcc 0 {vdd}
RA vcc 0 1k
.control
op
let vcc_v = v(vcc)
print vcc_v
.endc
.end
