* ebenor 5 power-down current and wake-up, with no rf tone

.include ../../spice/ebenor5/coil_q10_5g5.spice
.include ../../spice/ebenor5/ebenor5_ip.spice
.include board.spice

vsupply vdd 0 dc {vdd}
* the ip's pin carries both load coils, while the reference and the drivers stay out of it
vpin vdd pin dc 0
vreturn return 0 dc 0

* the board's inverter drives en: off while enable is high, on from 0.5 us
venable enable 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vdrive drive 0 dc 0
rsource_p in_p 0 50
rsource_n in_n 0 50
cmixer_p rfout_p 0 250f
cmixer_n rfout_n 0 250f
rload_p rfout_p 0 50
rload_n rfout_n 0 50
xboard in_p in_n rfout_p rfout_n drive mode enable en vdd pin return 0 board5

.control
set wr_singlescale
set wr_vecnames
tran 1n 4u 0 1n
wrdata enable.txt v(en) v(xboard.iref) i(vreturn) i(vpin)
.endc

.end
