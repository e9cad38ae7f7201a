Ebenor sizing, sign of the gate and drain noise correlation term in the degenerated stage
* Ideal stage of the reference chapter's section 2.5, matched at 2.44 GHz. One noisy
* resistor drives id = gd v(n) into the drain and ig = j beta v(n) into the gate, so
* c = +j with both currents taken into the device terminals, as the kit model gives.
vs in 0 dc 0 ac 1
rs in p 50 noisy=0
lg p g @LG@
cgs g s @CGS@
gm d s g s @GM@
ls s 0 @LS@
vo dd d 0
vdd dd 0 0
ho out 0 vo 1
rn n 0 1k
gd d s n 0 @GD@
e1 m 0 n 0 1
cx m q @CX@
vq q 0 0
fg g s vq @BETA@
.control
set filetype=ascii
noise v(out) vs lin 1 @FREQ@ @FREQ@ 1
write @NAME@.noise.raw
.endc
.end
