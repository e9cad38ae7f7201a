* ebenor 5 gain step in the time domain with the mode pin toggled once each way

.include ../../spice/ebenor5/coil_q10_5g5.spice
.include ../../spice/ebenor5/ebenor5_ip.spice
.include board.spice

* -40 dbm available from the 100 ohm differential source
.param tone = 8.944m

vsupply vdd 0 dc {vdd}
* low gain from 30 ns to 142 ns while drive is high, the shortest record that a settle window
* 100 ns after each toggle and a final window before the next allow
vdrive drive 0 pulse(0 {vdd} 30n 100p 100p 112n 1)
vsource vs 0 dc 0 sin(0 {tone} 5.5e9)
ebalun_p source_p 0 vs 0 0.5
ebalun_n source_n 0 vs 0 -0.5
rsource_p source_p in_p 50
rsource_n source_n in_n 50
cmixer_p rfout_p 0 250f
cmixer_n rfout_n 0 250f
rload_p rfout_p 0 50
rload_n rfout_n 0 50
xboard in_p in_n rfout_p rfout_n drive mode 0 en vdd vdd 0 0 board5

.control
set wr_singlescale
set wr_vecnames
tran 10p 254n 0 10p
wrdata mode_tran.txt v(vs) v(rfout_p) v(rfout_n) v(mode)
.endc

.end
