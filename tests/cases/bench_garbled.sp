bench test input: one good figure and one garbled line
VA a 0 1
RA a 0 1k
.control
op
let good_ua = -i(va) * 1e6
print good_ua
echo "tail_ua = 3.9e+0x2"
.endc
.end
