Ebenor sizing, input device and cascode small-signal at the bench bias
@HEADER@
* device copies typed out by width_sweep.py and linearity.py
@COPIES@
.control
set filetype=ascii
op
@ECHOES@
ac lin 1 @FREQ@ @FREQ@
write @NAME@.ac.raw all
.endc
.end
