* tag_regulator VREF at VRAW = 1.35 V against VRAW = 2.0 V, no load, after a start at the corner's VRAW
vraw vraw 0 pwl 0 0 1u {vdd} 150u {vdd} 160u 2.0 300u 2.0 310u 1.35
xdut vraw vout pgood vref refok 0 tag_regulator
cout vout 0 10p

.control
tran 0.5u 450u
meas tran vhigh avg v(vref) from=280u to=300u
meas tran vlow avg v(vref) from=430u to=450u
let vref_shift = abs(vlow - vhigh) / vhigh * 100
print vref_shift
.endc
.end
