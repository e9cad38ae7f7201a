* ebenor s-parameters with vdd and vss each reached through 1 nh of wire

.include ../spice/coil_q10.spice
.include ../spice/ebenor_lna.spice
.include board.spice

.csparam supply = {vdd}

vsupply vdd 0 dc {vdd}
* the ip's pins only; the coils, the reference and the drivers stay on the board's supply
xvdd_wire vdd pin coil_q10 l=1n
xvss_wire vss 0 coil_q10 l=1n
vdrive drive 0 dc 0
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50
cmixer rfout 0 250f
xboard in rfout drive mode 0 en vdd pin vdd 0 vss board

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
