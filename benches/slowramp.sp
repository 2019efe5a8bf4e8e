* tag_regulator VREF 1 ms after a 1 ms VRAW ramp, the weak-field start
vraw vraw 0 pwl 0 0 1m {vdd}
xdut vraw vout pgood vref refok 0 tag_regulator
cout vout 0 10p

.control
tran 1u 2m
meas tran vfinal avg v(vref) from=1.9m to=2m
let vref = vfinal
print vref
.endc
.end
