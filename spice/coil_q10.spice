* lumped coil with Q = 10 at 2.44 GHz, outside the IP

.subckt coil_q10 p n l=1n
.param rs = {2*3.141592653589793*2.44e9*l/10}
lcoil p loss {l}
rloss loss n {rs}
.ends coil_q10
