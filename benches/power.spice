* ebenor supply power in high gain

.include ../spice/coil_q10.spice
.include ../spice/ebenor_ip.spice
.include board.spice

* the reference current rises with the supply, as a reference fed from vdd would
.param iref_start = 0
vsupply vdd 0 pwl(0 0 100n {vdd})
vdrive drive 0 dc 0
vsense return 0 dc 0
rsource in 0 50
cmixer rfout 0 250f
rload rfout 0 50
xboard in rfout drive mode 0 en vdd vdd return 0 board

* the gate bias settles through rb and cin with tau up to 240 ns at ss_cold, so idle is read after 12 tau
.tran 1n 3u
.meas tran supply_current avg i(vsupply) from=2.9u to=3u
.meas tran input_current avg i(vsense) from=2.9u to=3u
.meas tran power_hg_mw param='-vdd*supply_current*1e3'
.meas tran i_m1_ma param='input_current*1e3'
.meas tran i_m4_ma param='(-supply_current-input_current-100e-6)*1e3'

.end
