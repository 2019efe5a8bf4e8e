* carray bench that prints a complex current as its figure
vta ta1 0 dc 0 ac 1
xdut ta1 0 bot1 0 prim_carray
vbot1 bot1 0 0

.control
ac lin 1 1meg 1meg
let ca = i(vbot1)
print ca
.endc
.end
