* A test case for the loop probe: a loop of known gain T = A Rin / (Rin + Rout),
* A = 1000 / ((1 + s/2pi100) (1 + s/2pi100k)), Rin = 20k, Rout = 10k, broken at X (fbl) and Y (fb)
* with the same probe elements as benches/regulator.py
rin fbl 0 20k
e1 a 0 fbl 0 -1
* the two poles as RC sections behind unity buffers
r1 a b 1k
c1 b 0 {1/(2*3.141592653589793*100*1k)}
e2 b2 0 b 0 1
r2 b2 c 1k
c2 c 0 {1/(2*3.141592653589793*100e3*1k)}
e3 d 0 c 0 1000
rout d fb 10k
vlp fbl fb dc 0 ac 0
ilp 0 fbl dc 0 ac 0
.control
op
alter @vlp[acmag] = 1
ac dec 40 0.1 1e8
alter @vlp[acmag] = 0
alter @ilp[acmag] = 1
ac dec 40 0.1 1e8
wrdata voltage.txt ac1.v(fb) ac1.v(fbl) ac1.i(vlp)
wrdata current.txt ac2.v(fb) ac2.v(fbl) ac2.i(vlp)
.endc
.end
