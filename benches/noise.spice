* ebenor noise figure in high gain

.include ../spice/coil_q10.spice
.include ../spice/ebenor_ip.spice
.include board.spice

vsupply vdd 0 dc {vdd}
vdrive drive 0 dc 0
vsource source 0 dc 0 ac 1
rsource source in 50
cmixer rfout 0 250f
rload rfout 0 50 noisy=0
xboard in rfout drive mode 0 en vdd vdd 0 0 board

.control
set wr_singlescale
set wr_vecnames
noise v(rfout) vsource lin 31 2.29e9 2.59e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
print inoise_spectrum onoise_spectrum
.endc

.end
