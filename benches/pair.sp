* prim_pair offset: each side diode connected at 1 uA
vsup vdd 0 {vdd}
ia vdd da 1u
ib vdd db 1u
xdut da db da db 0 0 prim_pair

.control
op
let vgs_a = v(da)
let offset = abs(v(da) - v(db)) * 1000
print vgs_a
print offset
.endc
.end
