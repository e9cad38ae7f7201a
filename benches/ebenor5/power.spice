* ebenor 5 supply power in high gain

.include ../../spice/ebenor5/coil_q10_5g5.spice
.include ../../spice/ebenor5/ebenor5_ip.spice
.include board.spice

* the reference current rises with the supply, as a reference fed from vdd would
.param iref_start = 0
vsupply vdd 0 pwl(0 0 100n {vdd})
vdrive drive 0 dc 0
vsense return 0 dc 0
rsource_p in_p 0 50
rsource_n in_n 0 50
cmixer_p rfout_p 0 250f
cmixer_n rfout_n 0 250f
rload_p rfout_p 0 50
rload_n rfout_n 0 50
xboard in_p in_n rfout_p rfout_n drive mode 0 en vdd vdd return 0 board5

* both sources return through vsense, so each half's currents are half of the sums
.tran 1n 3u
.meas tran supply_current avg i(vsupply) from=2.9u to=3u
.meas tran input_current avg i(vsense) from=2.9u to=3u
.meas tran power_hg_mw param='-vdd*supply_current*1e3'
.meas tran i_m1_ma param='input_current/2*1e3'
.meas tran i_m4_ma param='(-supply_current-input_current-100e-6)/2*1e3'

.end
