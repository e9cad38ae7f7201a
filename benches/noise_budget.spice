* ebenor noise budget by device in high gain

.include ../spice/coil_q10.spice
.include ../spice/ebenor_ip.spice
.include board.spice

vsupply vdd 0 dc {vdd}
vdrive drive 0 dc 0
vsource source 0 dc 0 ac 1
rsource source in 50
cmixer rfout 0 250f
rload rfout 0 50 noisy=0
xboard in rfout drive mode 0 en vdd vdd 0 0 board

.control
noise v(rfout) vsource lin 1 2.44e9 2.44e9 1
setplot noise1
* shares of F - 1 against a 290 K source; an instance temp on rsource acts as an offset here, so the reference is computed
let reference = 4*1.380649e-23*290*50*(onoise_spectrum/inoise_spectrum)^2
let share_lg = onoise_r.xboard.xlg.rloss^2/reference
let share_ls = onoise_r.xboard.xls.rloss^2/reference
let share_ld = onoise_r.xboard.xld.rloss^2/reference
let share_m1_channel = (onoise_n.xboard.xdut.xcore.xinput.xm1.nsg13_lv_nmos_idid^2 + onoise_n.xboard.xdut.xcore.xinput.xm1.nsg13_lv_nmos_igig^2)/reference
let share_m1_gate = onoise_n.xboard.xdut.xcore.xinput.xm1.nsg13_lv_nmos_rgate^2/reference
let share_m1 = onoise_n.xboard.xdut.xcore.xinput.xm1.nsg13_lv_nmos^2/reference
let share_m2 = onoise_n.xboard.xdut.xcore.xcascode.xm2.nsg13_lv_nmos^2/reference
let share_msl = onoise_n.xboard.xdut.xcore.xstep.xmsl.nsg13_lv_nmos^2/reference
let share_msd = onoise_n.xboard.xdut.xcore.xstep.xmsd.nsg13_lv_nmos^2/reference
let share_rb = onoise_n.xboard.xdut.xcore.xbias.xrb.nr1^2/reference
let share_mb = onoise_n.xboard.xdut.xcore.xbias.xmb.nsg13_lv_nmos^2/reference
let share_rq = onoise_n.xboard.xdut.xcore.xload.xrq.nr1^2/reference
let share_m3 = onoise_n.xboard.xdut.xcore.xload.xm3.nsg13_lv_nmos^2/reference
let share_m4 = onoise_n.xboard.xdut.xcore.xload.xm4.nsg13_lv_nmos^2/reference
let share_total = (onoise_spectrum^2 - onoise_rsource^2)/reference
let budget_nf_db = 10*log10(1 + share_total)
print share_lg share_ls share_ld share_m1_channel share_m1_gate share_m1 share_m2 share_msl share_msd share_rb share_mb share_rq share_m3 share_m4 share_total budget_nf_db
.endc

.end
