* prim_rarray ratio: both resistors at the same bias, body at VSS
vsup vdd 0 {vdd}
va vdd a1 0
vb vdd b1 0
xdut a1 a2 b1 b2 0 prim_rarray
vareturn a2 0 0
vbreturn b2 0 0

.control
op
let ra_kohm = v(vdd) / i(vareturn) / 1000
let rb_kohm = v(vdd) / i(vbreturn) / 1000
let ratio_error = abs(ra_kohm / rb_kohm - 1) * 100
print ra_kohm
print rb_kohm
print ratio_error
.endc
.end
