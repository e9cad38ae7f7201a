Ebenor sizing, kit device drain current against gate voltage
@HEADER@
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
vd d 0 @VDS@
vg g 0 0.5
xm1 d g 0 0 sg13_lv_nmos w=@WIDTH@ l=@LENGTH@ ng=@NG@ rfmode=1
.control
set filetype=ascii
dc vg @VSTART@ @VSTOP@ @VSTEP@
write @NAME@.dc.raw i(vd)
.endc
.end
