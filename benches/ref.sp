* tag_regulator VREF and the reference's own current from VRAW, 200 us after a 1 us VRAW ramp
vraw vraw 0 pwl 0 0 1u {vdd}
xdut vraw vref 0 tag_regulator

.control
tran 0.2u 200u
meas tran vfinal avg v(vref) from=180u to=200u
meas tran iraw avg i(vraw) from=180u to=200u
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
