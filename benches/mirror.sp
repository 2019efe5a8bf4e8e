* prim_mirror ratio at 1 uA in, output held at the input's gate voltage
vsup vdd 0 {vdd}
iin vdd iin 1u
xdut iin iout 0 prim_mirror
* hold the output at the input's gate voltage
ehold hold 0 iin 0 1
vsense hold iout 0

.control
op
let iin_ua = 1
let iout_ua = i(vsense) * 1e6
let ratio_error = abs(iout_ua / (4 * iin_ua) - 1) * 100
print iout_ua
print ratio_error
.endc
.end
