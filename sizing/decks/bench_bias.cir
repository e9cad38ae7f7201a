Ebenor sizing bench, gate bias sweep of the input stage
@HEADER@
.options reltol=1e-5
vdd vdd 0 @VDD@
vb vb 0 0.5
rb vb g 30k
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
dc vb @VSTART@ @VSTOP@ @VSTEP@
write @NAME@.dc.raw i(vdd)
.endc
.end
