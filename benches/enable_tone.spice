* ebenor wake-up with a 2.44 ghz tone at the input

.include ../spice/coil_q10.spice
.include ../spice/ebenor_ip.spice
.include board.spice

* -35 dbm available from 50 ohm
.param tone = 11.25m

vsupply vdd 0 dc {vdd}
vpin vdd pin dc 0
vreturn return 0 dc 0

* en rises at 0.3 us, so the off interval is only long enough to start from
venable enable 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
vdrive drive 0 dc 0
vsource vs 0 dc 0 sin(0 {tone} 2.44e9)
rsource vs in 50
cmixer rfout 0 250f
rload rfout 0 50
xboard in rfout drive mode enable en vdd pin return 0 board

.control
set wr_singlescale
set wr_vecnames
tran 10p 2.3u 0 10p
wrdata enable_tone.txt v(en) v(vs) v(rfout) i(vreturn) i(vpin)
.endc

.end
