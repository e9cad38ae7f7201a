* ebenor 5 differential two-tone intercept on transistors in high gain

.include ../../spice/ebenor5/coil_q10_5g5.spice
.include ../../spice/ebenor5/ebenor5_ip.spice
.include board.spice

* -35 dbm a tone available from the 100 ohm differential source
.param tone = 15.9m
* drive low selects high gain
.param drive_level = 0

vsupply vdd 0 dc {vdd}
vdrive drive 0 dc {drive_level}
vlower vs upper dc 0 sin(0 {tone} 5.500e9)
vupper upper 0 dc 0 sin(0 {tone} 5.501e9)
ebalun_p source_p 0 vs 0 0.5
ebalun_n source_n 0 vs 0 -0.5
rsource_p source_p in_p 50
rsource_n source_n in_n 50
cmixer_p rfout_p 0 250f
cmixer_n rfout_n 0 250f
rload_p rfout_p 0 50
rload_n rfout_n 0 50
xboard in_p in_n rfout_p rfout_n drive mode 0 en vdd vdd 0 0 board5

* the differential output as one node for the post script, a probe that loads nothing
eprobe rfout 0 rfout_p rfout_n 1

.control
set wr_singlescale
set wr_vecnames
tran 5p 1.02u 0 5p
wrdata twotone.txt v(vs) v(rfout)
.endc

.end
