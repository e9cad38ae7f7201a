* lumped coil with Q = 10 at 5.50 GHz, outside the IP

.subckt coil5_q10 p n l=1n
.param rs = {2*3.141592653589793*5.5e9*l/10}
lcoil p loss {l}
rloss loss n {rs}
.ends coil5_q10
