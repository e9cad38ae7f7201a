* ebenor power-down current and wake-up, with no rf tone

.include ../spice/coil_q10.spice
.include ../spice/ebenor_ip.spice
.include board.spice

vsupply vdd 0 dc {vdd}
* the ip's pin carries the load coil too; the reference and the drivers stay off it
vpin vdd pin dc 0
vreturn return 0 dc 0

* the board's inverter drives en: off while enable is high, on from 0.5 us, its input falling over 10 ns
venable enable 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
vdrive drive 0 dc 0
rsource in 0 50
cmixer rfout 0 250f
rload rfout 0 50
xboard in rfout drive mode enable en vdd pin return 0 board

* xmu below 0.5 damps the trapezoidal rule's ringing in the input tank, which a 1 ns step cannot resolve;
* without it runs stopped on a too small step at the en edge
.option xmu=0.3

.control
set wr_singlescale
set wr_vecnames
tran 1n 4u 0 1n
wrdata enable.txt v(en) v(xboard.iref) i(vreturn) i(vpin)
.endc

.end
