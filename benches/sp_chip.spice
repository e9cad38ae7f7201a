* ebenor s-parameters as the receiver holds the ip: bond wires on vdd and vss, mixer on the ip's vss

.include ../spice/coil_q10.spice
.include ../spice/ebenor_ip.spice
.include board.spice

.csparam supply = {vdd}

vsupply vdd 0 dc {vdd}

* bond wires, with the loss of a real wire near 1 GHz
lvdd_wire vdd vdd_wire 1n
rvdd_wire vdd_wire pin 0.05
lvss_wire vss_wire 0 1n
rvss_wire vss vss_wire 0.05

* the mixer sits on the ip's own vss; the input port, lg and ls stay on the board's ground
vdrive drive vss dc 0
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout vss dc 0 ac 1 portnum 2 z0 50
cmixer rfout vss 250f
xboard in rfout drive mode 0 en vdd pin 0 vss board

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
