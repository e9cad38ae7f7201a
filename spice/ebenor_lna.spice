* Ebenor 2.4 GHz low-noise amplifier

.include lna_input.spice
.include lna_cascode.spice
.include lna_gain_step.spice
.include lna_bias.spice
.include lna_load_follower.spice
.include lna_decap.spice
.include lna_damping.spice

.subckt ebenor_lna rfin src ld rfout mode en iref vdd vss
xinput rfin g x src vss lna_input
xcascode x ld vdd vss lna_cascode
xstep x ld mode vdd vss lna_gain_step
xbias iref g nbias en vdd vss lna_bias
xload ld rfout nbias vdd vss lna_load_follower
xdecap vdd vss lna_decap
xdamping vdd vss lna_damping ; damps the resonance of the supply wires against the bank

.ends ebenor_lna
