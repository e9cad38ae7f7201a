* ebenor frequency of the s21 peak in high gain

.include ../spice/coil_q10.spice
.include ../spice/ebenor_ip.spice
.include board.spice

vsupply vdd 0 dc {vdd}
vdrive drive 0 dc 0
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50
cmixer rfout 0 250f
xboard in rfout drive mode 0 en vdd vdd 0 0 board

.control
sp lin 251 2.2e9 2.7e9
let s21_db = db(s_2_1)
meas sp s21_peak_db max s21_db
meas sp f_peak max_at s21_db
let f_peak_ghz = f_peak/1e9
print f_peak_ghz
.endc

.end
