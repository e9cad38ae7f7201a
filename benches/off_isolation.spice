* ebenor isolation in power-down

.include ../spice/coil_q10.spice
.include ../spice/ebenor_ip.spice
.include board.spice

.csparam supply = {vdd}

vsupply vdd 0 dc {vdd}
* enable high holds en low through the board's inverter
venable enable 0 dc {vdd}
vdrive drive 0 dc 0
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50
cmixer rfout 0 250f
xboard in rfout drive mode enable en vdd vdd 0 0 board

.control
sp lin 3 2.43e9 2.45e9
let s21_hg_db = db(s_2_1)
meas sp off_hg_db find s21_hg_db at=2.44e9
alter vdrive dc = supply
sp lin 3 2.43e9 2.45e9
let s21_lg_db = db(s_2_1)
meas sp off_lg_db find s21_lg_db at=2.44e9
let off_hg_db = sp1.off_hg_db
let off_isolation_db = (off_hg_db gt off_lg_db) * off_hg_db + (off_hg_db le off_lg_db) * off_lg_db
print off_isolation_db
.endc

.end
