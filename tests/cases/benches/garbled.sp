* rarray bench with an element that ngspice does not know
vsup vdd 0 {vdd}
qnone vdd a1 0.01
xdut a1 0 vdd 0 0 prim_rarray

.control
op
let ra_kohm = v(vdd) / 1000
print ra_kohm
.endc
.end
