* current-mirror bias

.subckt lna_bias iref g nbias en vdd vss
xmb mirror iref vss vss sg13_lv_nmos w=4u l=0.13u m=2 as=0.76p ad=0.76p ps=4.38u pd=4.38u rfmode=1 ; M1 / 40 with the same fingers and card, 100 uA in for 4 mA
xmr iref vdd mirror vss sg13_lv_nmos w=4u l=0.13u m=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u rfmode=1 ; replica of the cascode at the density of M2, so MB's drain sits near node x
xrb iref g vss rppd w=0.5u l=57.7u ; 30 kOhm, 0.011 of F - 1 at tt

* sink gate filter
xrn iref nbias vss rppd w=0.5u l=9.6u ; 5 kOhm
xcb nbias vss cap_cmim w=36.5u l=36.5u ; 2 pF, 16 MHz corner keeps diode and reference noise off the sink

* power-down
xmoff iref en_b vss vss sg13_lv_nmos w=4u l=0.13u m=6 as=0.76p ad=0.76p ps=4.38u pd=4.38u ; 24 um carries the whole reference under 5 mV at ss_cold, which would otherwise bias M1 and M4
xmen en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmep en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends lna_bias
