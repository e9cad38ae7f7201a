Ebenor sizing, correlation readout check with a known ig = j id
* The gate branch is a capacitor of 1 ohm reactance at the test frequency,
* so the readouts must give c = +j exactly.
rn a 0 1
r1 a b 1 noisy=0
vid b 0 0
c1 a c @C1@
vig c 0 0
hd od 0 vid 1
hg og 0 vig 1
fj 0 nj vig 1
lj nj 0 @LJ@
bs os 0 v=i(vid)+i(vig)
bj oj 0 v=i(vid)+v(nj)
vx x 0 0 ac 1
rx x 0 1 noisy=0
.control
set filetype=ascii
noise v(od) vx lin 1 @FREQ@ @FREQ@
write @NAME@.nd.raw
noise v(og) vx lin 1 @FREQ@ @FREQ@
write @NAME@.ng.raw
noise v(os) vx lin 1 @FREQ@ @FREQ@
write @NAME@.ns.raw
noise v(oj) vx lin 1 @FREQ@ @FREQ@
write @NAME@.nj.raw
.endc
.end
