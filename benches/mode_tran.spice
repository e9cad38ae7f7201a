* ebenor gain step in the time domain with the mode pin toggled

.include ../spice/coil_q10.spice
.include ../spice/ebenor_ip.spice
.include board.spice

.param tone = 6.325m

vsupply vdd 0 dc {vdd}
* the board's inverter drives mode, so low gain runs from 50 ns to 170 ns while drive is high
vdrive drive 0 pulse(0 {vdd} 50n 100p 100p 120n 1)
vsource vs 0 dc 0 sin(0 {tone} 2.44e9)
rsource vs in 50
cmixer rfout 0 250f
rload rfout 0 50
xboard in rfout drive mode 0 en vdd vdd 0 0 board

.control
set wr_singlescale
set wr_vecnames
tran 10p 290n 0 10p
wrdata mode_tran.txt v(vs) v(rfout) v(mode)
.endc

.end
