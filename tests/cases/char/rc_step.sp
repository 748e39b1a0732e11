rc_step: a 1 ps ramp into R = 1 kOhm and C = 100 fF; the output's 50 % lags the input's by 0.69 RC = 69.3 ps
VIN in 0 pwl(0 0 99.5p 0 100.5p 1)
R1 in out 1k
C1 out 0 100f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.05p 1.2n 0 0.1p
wrdata {wrdata} v(in) v(out)
let points = length(time)
print points
quit
.endc
.end
