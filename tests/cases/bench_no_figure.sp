bench test input: ngspice runs but prints no figure
VA a 0 1
RA a 0 1k
.control
op
.endc
.end
