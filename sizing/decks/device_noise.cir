Ebenor sizing, kit device small-signal and short-circuit noise at one bias
@HEADER@

* noise copy, both terminals shorted through ammeters
vga ga0 0 @VGS@ ac 1
viga ga0 ga 0
vda da0 0 @VDS@
vida da0 da 0
vba ba 0 0
xna da ga 0 ba sg13_lv_nmos w=@WIDTH@ l=@LENGTH@ ng=@NG@ rfmode=1

* noiseless readouts of id, ig, id + ig and id + j ig (lj is 1 ohm at the fit frequency)
hd od 0 vida 1
hg og 0 viga 1
fj 0 nj viga 1
lj nj 0 @LJ@
bs os 0 v=i(vida)+i(viga)
bj oj 0 v=i(vida)+v(nj)

* drain-driven copy
vgb gb 0 @VGS@
vdb db 0 @VDS@ ac 1
xyb db gb 0 0 sg13_lv_nmos w=@WIDTH@ l=@LENGTH@ ng=@NG@ rfmode=1

* copy at zero drain voltage
vgc gc 0 @VGS@
vdc dc 0 0
xzc dc gc 0 0 sg13_lv_nmos w=@WIDTH@ l=@LENGTH@ ng=@NG@ rfmode=1

.control
set filetype=ascii
op
echo @@ ids $&@n.xna.nsg13_lv_nmos[ids]
echo @@ gm $&@n.xna.nsg13_lv_nmos[gm]
echo @@ gmb $&@n.xna.nsg13_lv_nmos[gmb]
echo @@ gds $&@n.xna.nsg13_lv_nmos[gds]
echo @@ gd0 $&@n.xzc.nsg13_lv_nmos[gds]
echo @@ cgg_op $&@n.xna.nsg13_lv_nmos[cgg]
echo @@ cgs_op $&@n.xna.nsg13_lv_nmos[cgs]
echo @@ cgd_op $&@n.xna.nsg13_lv_nmos[cgd]
echo @@ cgsol_op $&@n.xna.nsg13_lv_nmos[cgsol]
echo @@ cgdol_op $&@n.xna.nsg13_lv_nmos[cgdol]
echo @@ sid_op $&@n.xna.nsg13_lv_nmos[sid]
echo @@ cigid_op $&@n.xna.nsg13_lv_nmos[cigid]
echo @@ rg_op $&@n.xna.nsg13_lv_nmos[rg]
ac lin 1 @FREQ@ @FREQ@
write @NAME@.ac.raw i(viga) i(vida) i(vba) i(vgb) i(vdb)
noise v(od) vga lin 2 @FHALF@ @FREQ@ 1
setplot noise1
write @NAME@.nd.raw
noise v(og) vga lin 2 @FHALF@ @FREQ@ 1
setplot noise3
write @NAME@.ng.raw
noise v(os) vga lin 2 @FHALF@ @FREQ@ 1
setplot noise5
write @NAME@.ns.raw
noise v(oj) vga lin 2 @FHALF@ @FREQ@ 1
setplot noise7
write @NAME@.nj.raw
.endc
.end
