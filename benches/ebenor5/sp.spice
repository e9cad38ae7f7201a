* ebenor 5 four-port s-parameters in both modes

.include ../../spice/ebenor5/coil_q10_5g5.spice
.include ../../spice/ebenor5/ebenor5_ip.spice
.include board.spice

.csparam supply = {vdd}

vsupply vdd 0 dc {vdd}
* the board's inverter drives mode, so drive low selects high gain
vdrive drive 0 dc 0
* ports in the order in_p, in_n, out_p, out_n, which the mixed-mode conversion pairs as 1 with 2 and 3 with 4
vport1 in_p 0 dc 0 ac 1 portnum 1 z0 50
vport2 in_n 0 dc 0 ac 1 portnum 2 z0 50
vport3 rfout_p 0 dc 0 ac 1 portnum 3 z0 50
vport4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50
cmixer_p rfout_p 0 250f
cmixer_n rfout_n 0 250f
xboard in_p in_n rfout_p rfout_n drive mode 0 en vdd vdd 0 0 board5

.control
set wr_singlescale
set wr_vecnames

* high gain
sp lin 701 5.15e9 5.85e9
wrdata sp_hg_band.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
* a decade sweep stops at its last point below the stop, so it starts on a decade of 20 GHz
sp dec 20 2e7 2e10
wrdata sp_hg_wide.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4

* low gain
alter vdrive dc = supply
sp lin 701 5.15e9 5.85e9
wrdata sp_lg_band.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
sp dec 20 2e7 2e10
wrdata sp_lg_wide.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc

.end
