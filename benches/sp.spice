* ebenor s-parameters in both modes

.include ../spice/coil_q10.spice
.include ../spice/ebenor_ip.spice
.include board.spice

.csparam supply = {vdd}

vsupply vdd 0 dc {vdd}
* the board's inverter drives mode, so drive low selects high gain
vdrive drive 0 dc 0
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50
cmixer rfout 0 250f
xboard in rfout drive mode 0 en vdd vdd 0 0 board

.control
set wr_singlescale
set wr_vecnames

* high gain
sp lin 168 2.400e9 2.4835e9
wrdata sp_hg_band.txt s_1_1 s_2_1 s_1_2 s_2_2
sp dec 50 0.1e9 10e9
wrdata sp_hg_wide.txt s_1_1 s_2_1 s_1_2 s_2_2

* low gain
alter vdrive dc = supply
sp lin 168 2.400e9 2.4835e9
wrdata sp_lg_band.txt s_1_1 s_2_1 s_1_2 s_2_2
sp dec 50 0.1e9 10e9
wrdata sp_lg_wide.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc

.end
