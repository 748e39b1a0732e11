bench test input: a figure computed from a vector that does not exist, then a good figure
VA a 0 1
RA a 0 1k
.control
op
let tail_ua = i(vnone) * 1e6
print tail_ua
let good_v = v(a)
print good_v
.endc
.end
