* Ebenor 5 differential 5 GHz low-noise amplifier

.include ebenor5_input.spice
.include ebenor5_cascode.spice
.include ebenor5_gain_step.spice
.include ebenor5_bias.spice
.include ebenor5_load_follower.spice
.include ebenor5_decap.spice
.include ebenor5_damping.spice

.subckt ebenor5_lna rfin_p rfin_n src_p src_n ld_p ld_n rfout_p rfout_n mode en iref vdd vss
xinput rfin_p rfin_n g_p g_n x_p x_n src_p src_n vss ebenor5_input
xcascode x_p x_n ld_p ld_n vdd vss ebenor5_cascode
xstep x_p x_n ld_p ld_n mode vdd vss ebenor5_gain_step
xbias iref g_p g_n nbias en vdd vss ebenor5_bias
xload ld_p ld_n rfout_p rfout_n nbias vdd vss ebenor5_load_follower
xdecap vdd vss ebenor5_decap
xdamp vdd vss ebenor5_damping
.ends ebenor5_lna
