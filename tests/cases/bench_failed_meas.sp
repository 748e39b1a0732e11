bench test input: a measure that fails (VA never reaches 2 V), then a good figure
VA a 0 PULSE(0 1 1n 1n 1n 5n 20n)
RA a 0 1k
.control
tran 0.1n 10n
meas tran t_cross WHEN v(a)=2 RISE=1
let good_v = v(a)[0]
print good_v
.endc
.end
