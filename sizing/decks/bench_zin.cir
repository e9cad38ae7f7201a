Ebenor sizing bench, input impedance behind Lg
@HEADER@
vdd vdd 0 @VDD@
vb vb 0 @VBIAS@
rb vb g 30k
iin 0 rfin dc 0 ac 1
rfloat rfin 0 1e12
cblk rfin g @CBLK@
* M1 and cascode instance lines are typed out by width_sweep.py
@M1@
ls src lsm @LS@
rls lsm 0 @RLS@
@M2@
* the load resistor and coil carry noisy=0, so the load and the stages after it stay out of the bench NF
ld vdd ldm @LD@
rld ldm ld @RLD@ noisy=0
ct ld 0 @CT@
rq ld vdd @RQ@ noisy=0
.control
set filetype=ascii
op
echo @@ vg $&v(g)
echo @@ vsrc $&v(src)
echo @@ vx $&v(x)
echo @@ gm1 $&@n.xm1_1.nsg13_lv_nmos[gm]
echo @@ gm2 $&@n.xm2_1.nsg13_lv_nmos[gm]
echo @@ gmb2 $&@n.xm2_1.nsg13_lv_nmos[gmb]
ac lin 1 @FREQ@ @FREQ@
write @NAME@.ac.raw v(rfin)
.endc
.end
