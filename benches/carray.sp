* prim_carray ratio: top plate to bottom plate, sensed at a grounded bottom plate
* two copies: one drives TA, the other TB, with the other top plate held at 0 V
vta ta1 0 dc 0 ac 1
xdut1 ta1 0 bot1 0 prim_carray
vbot1 bot1 0 0
vtb tb2 0 dc 0 ac 1
xdut2 0 tb2 bot2 0 prim_carray
vbot2 bot2 0 0

.control
ac lin 1 1meg 1meg
let ca_ff = abs(imag(i(vbot1))) / (2 * pi * 1e6) * 1e15
let cb_ff = abs(imag(i(vbot2))) / (2 * pi * 1e6) * 1e15
let ratio_error = abs(ca_ff / cb_ff - 1) * 100
print ca_ff
print cb_ff
print ratio_error
.endc
.end
