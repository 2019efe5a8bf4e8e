* tag_regulator VREF 500 us after a 10 us VRAW dip to 0.7 V with 1 us edges
vraw vraw 0 pwl 0 0 1u {vdd} 200u {vdd} 201u 0.7 211u 0.7 212u {vdd}
xdut vraw vout pgood vref refok 0 tag_regulator
cout vout 0 10p

.control
tran 0.5u 712u
meas tran vfinal avg v(vref) from=692u to=712u
let vref = vfinal
print vref
.endc
.end
