Ebenor sizing bench, input stage noise
@HEADER@
vdd vdd 0 @VDD@
vb vb 0 @VBIAS@
rb vb g 30k
vsrc in 0 dc 0 ac 1
rsrc in p @RSRC@
lg p lgm @LG@
rlg lgm rfin @RLG@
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
echo @@ idd $&i(vdd)
echo @@ vg $&v(g)
echo @@ vsrc $&v(src)
noise v(ld) vsrc @SWEEP@ 1
setplot noise1
write @NAME@.noise.raw
ac @SWEEP@
write @NAME@.ac.raw v(p)
.endc
.end
