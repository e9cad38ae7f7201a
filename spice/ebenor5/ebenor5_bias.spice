* current-mirror bias for both halves

.subckt ebenor5_bias iref g_p g_n nbias en vdd vss
xmb mirror iref vss vss sg13_lv_nmos w={m1_finger} l=0.13u m=1 as={0.19u*m1_finger} ad={0.19u*m1_finger} ps={m1_finger+0.38u} pd={m1_finger+0.38u} rfmode=1 ; M1 / 25 a half with the same finger and card, 100 uA in for 2.5 mA
xmr iref vdd mirror vss sg13_lv_nmos w={m1_finger} l=0.13u m=1 as={0.19u*m1_finger} ad={0.19u*m1_finger} ps={m1_finger+0.38u} pd={m1_finger+0.38u} rfmode=1 ; gate on vdd like the cascode, holds MB's drain near node x; a finger of the input row, so it shares MB's diffusion
xrbp nbias g_p vss rppd w=0.5u l=10u ; 5 kOhm from the filtered sink bias, whose 2 pF holds the pair's centre at rf ground: the common mode sees 2.5 kOhm of damping, without which it oscillates near 1.2 GHz in the chip once the pads couple the supply bounce into rfin; costs 0.15 dB of NF at ss_hot
xrbn nbias g_n vss rppd w=0.5u l=10u

* sink gate filter
xrn iref nbias vss rppd w=0.5u l=9.6u ; 5 kOhm
xcb nbias vss cap_cmim w=36.5u l=36.5u ; 2 pF, 16 MHz corner keeps diode and reference noise off the sinks

* power-down
xmoff iref en_b vss vss sg13_lv_nmos w=4u l=0.13u m=6 as=0.76p ad=0.76p ps=4.38u pd=4.38u ; 24 um sinks the whole reference under 5 mV at ss_cold
xmen en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmep en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends ebenor5_bias
