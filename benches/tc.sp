* tag_regulator VREF from a 1 us VRAW ramp, at six temperatures from -30 to 50 C
vraw vraw 0 pwl 0 0 1u {vdd}
xdut vraw vout pgood vref refok 0 tag_regulator
cout vout 0 10p

.control
set temps = ( -30 -10 10 27 40 50 )
let vrefs = vector(6)
let spans = vector(6)
let index = 0
foreach t $temps
  option temp=$t
  tran 0.5u 200u
  meas tran vnow avg v(vref) from=180u to=200u
  meas tran vtop max v(vref) from=150u to=200u
  meas tran vbottom min v(vref) from=150u to=200u
  let vrefs[index] = vnow
  let spans[index] = vtop - vbottom
  let index = index + 1
end
let vref_cold = vrefs[0]
let vref_room = vrefs[3]
let vref_hot = vrefs[5]
let vref_tc = (vecmax(vrefs) - vecmin(vrefs)) / (vref_room * 80) * 1e6
let vref_drift_mv = vecmax(spans) * 1e3
print vref_tc
print vref_cold
print vref_room
print vref_hot
print vref_drift_mv
.endc
.end
