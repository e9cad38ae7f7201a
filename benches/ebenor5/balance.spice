* ebenor 5 output balance at 5.50 ghz with a differential drive

.include ../../spice/ebenor5/coil_q10_5g5.spice
.include ../../spice/ebenor5/ebenor5_ip.spice
.include board.spice

vsupply vdd 0 dc {vdd}
vdrive drive 0 dc 0

vsource source 0 dc 0 ac 1
ebalun_p source_p 0 source 0 0.5
ebalun_n source_n 0 source 0 -0.5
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
ac lin 1 5.5e9 5.5e9
wrdata balance.txt v(rfout_p) v(rfout_n)
.endc

.end
