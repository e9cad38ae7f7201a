* ebenor operating point in both modes

.include ../spice/coil_q10.spice
.include ../spice/ebenor_ip.spice
.include board.spice

.csparam supply = {vdd}

vsupply vdd 0 dc {vdd}
vdrive drive 0 dc 0
rsource in 0 50
cmixer rfout 0 250f
rload rfout 0 50
xboard in rfout drive mode 0 en vdd vdd 0 0 board

.control
* high gain
op
let supply_ma = -i(vsupply)*1e3
let v_gate = v(xboard.xdut.xcore.g)
let v_x = v(xboard.xdut.xcore.x)
let v_ld = v(xboard.ld)
let v_follower = v(xboard.xdut.xcore.xload.s)
let v_iref = v(xboard.iref)
let id_m1_ma = @n.xboard.xdut.xcore.xinput.xm1.nsg13_lv_nmos[ids]*1e3
let id_m2_ma = @n.xboard.xdut.xcore.xcascode.xm2.nsg13_lv_nmos[ids]*1e3
let id_msl_ma = @n.xboard.xdut.xcore.xstep.xmsl.nsg13_lv_nmos[ids]*1e3
let id_msd_ma = @n.xboard.xdut.xcore.xstep.xmsd.nsg13_lv_nmos[ids]*1e3
let id_m3_ma = @n.xboard.xdut.xcore.xload.xm3.nsg13_lv_nmos[ids]*1e3
let id_m4_ma = @n.xboard.xdut.xcore.xload.xm4.nsg13_lv_nmos[ids]*1e3
let gm_m1_ms = @n.xboard.xdut.xcore.xinput.xm1.nsg13_lv_nmos[gm]*1e3
let gm_m3_ms = @n.xboard.xdut.xcore.xload.xm3.nsg13_lv_nmos[gm]*1e3
let vdsat_m1 = @n.xboard.xdut.xcore.xinput.xm1.nsg13_lv_nmos[vdss]
let vdsat_m4 = @n.xboard.xdut.xcore.xload.xm4.nsg13_lv_nmos[vdss]
print supply_ma v_gate v_x v_ld v_follower v_iref id_m1_ma id_m2_ma id_msl_ma id_msd_ma id_m3_ma id_m4_ma gm_m1_ms gm_m3_ms vdsat_m1 vdsat_m4

* low gain
alter vdrive dc = supply
op
let lg_supply_ma = -i(vsupply)*1e3
let lg_v_x = v(xboard.xdut.xcore.x)
let lg_id_m1_ma = @n.xboard.xdut.xcore.xinput.xm1.nsg13_lv_nmos[ids]*1e3
let lg_id_m2_ma = @n.xboard.xdut.xcore.xcascode.xm2.nsg13_lv_nmos[ids]*1e3
let lg_id_msl_ma = @n.xboard.xdut.xcore.xstep.xmsl.nsg13_lv_nmos[ids]*1e3
let lg_id_msd_ma = @n.xboard.xdut.xcore.xstep.xmsd.nsg13_lv_nmos[ids]*1e3
print lg_supply_ma lg_v_x lg_id_m1_ma lg_id_m2_ma lg_id_msl_ma lg_id_msd_ma
.endc

.end
