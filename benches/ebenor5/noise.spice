* ebenor 5 differential noise figure in high gain

.include ../../spice/ebenor5/coil_q10_5g5.spice
.include ../../spice/ebenor5/ebenor5_ip.spice
.include board.spice

vsupply vdd 0 dc {vdd}
vdrive drive 0 dc 0

* bench balun: the differential emf is v(source), half of it behind each noisy 50 ohm resistor
vsource source 0 dc 0 ac 1
ebalun_p source_p 0 source 0 0.5
ebalun_n source_n 0 source 0 -0.5
rsource_p source_p in_p 50
rsource_n source_n in_n 50
cmixer_p rfout_p 0 250f
cmixer_n rfout_n 0 250f
rload_p rfout_p 0 50 noisy=0
rload_n rfout_n 0 50 noisy=0
xboard in_p in_n rfout_p rfout_n drive mode 0 en vdd vdd 0 0 board5

.control
set wr_singlescale
set wr_vecnames
noise v(rfout_p, rfout_n) vsource lin 3 5.15e9 5.85e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc

.end
