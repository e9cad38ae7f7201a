* ebenor two-tone intercept on transistors in high gain

.include ../spice/coil_q10.spice
.include ../spice/ebenor_ip.spice
.include board.spice

.param tone = 11.25m
* drive low selects high gain
.param drive_level = 0

vsupply vdd 0 dc {vdd}
vdrive drive 0 dc {drive_level}
vlower vs upper dc 0 sin(0 {tone} 2.440e9)
vupper upper 0 dc 0 sin(0 {tone} 2.441e9)
rsource vs in 50
cmixer rfout 0 250f
rload rfout 0 50
xboard in rfout drive mode 0 en vdd vdd 0 0 board

.control
set wr_singlescale
set wr_vecnames
tran 10p 1.05u 0 10p
wrdata twotone.txt v(vs) v(rfout)
.endc

.end
