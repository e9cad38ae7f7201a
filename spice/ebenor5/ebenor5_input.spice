* differential input pair

* finger width of M1, shared with the mirror diode and the sinks, so the width moves here at a fixed current
.param m1_finger = 4.8u

.subckt ebenor5_input rfin_p rfin_n g_p g_n x_p x_n src_p src_n vss
xcinp g_p rfin_p cap_cmim w=44.7u l=44.7u ; 3.0 pF, 9.6 ohm at 5.50 GHz, adds 9% to the Lg loss term; bottom plate on rfin keeps its substrate load off the gate
xcinn g_n rfin_n cap_cmim w=44.7u l=44.7u
xm1p x_p g_p src_p vss sg13_lv_nmos w={m1_finger} l=0.13u m=25 as={0.19u*m1_finger} ad={0.19u*m1_finger} ps={m1_finger+0.38u} pd={m1_finger+0.38u} rfmode=1 ; 25 fingers, 120 um at 2.5 mA: C_in 0.26 pF with the Miller term, Qs 2.4
xm1n x_n g_n src_n vss sg13_lv_nmos w={m1_finger} l=0.13u m=25 as={0.19u*m1_finger} ad={0.19u*m1_finger} ps={m1_finger+0.38u} pd={m1_finger+0.38u} rfmode=1
.ends ebenor5_input
