* tag_regulator VREF 200 us after a 1 us VRAW ramp, and the current of the reference alone from its own
* supply VRAWR, in a second instance of the reference subcircuit
vraw vraw 0 pwl 0 0 1u {vdd}
xdut vraw vout pgood vref refok 0 tag_regulator
cout vout 0 10p
vrawr vrawr 0 pwl 0 0 1u {vdd}
xref vrawr vrefr 0 pgr ar vrtr vftr reference

.control
tran 0.2u 200u
meas tran vfinal avg v(vref) from=180u to=200u
meas tran iraw avg i(vrawr) from=180u to=200u
* last time outside 1 % of the final value
let outside = abs(v(vref) / vfinal - 1) gt 0.01
let settle_us = vecmax(time * outside) * 1e6
let iref = -iraw * 1e6
let vref = vfinal
print vref
print iref
print settle_us
.endc
.end
