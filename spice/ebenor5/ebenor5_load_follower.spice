* tuned loads and source followers

.subckt ebenor5_load_follower ld_p ld_n rfout_p rfout_n nbias vdd vss

* tanks
xctp ld_p vdd cap_cmim w=6.3u l=6.3u ; 60 fF beside the extracted device and wiring load tunes 4 nH to centre the gain on 5.50 GHz
xctn ld_n vdd cap_cmim w=6.3u l=6.3u
xrqp ld_p vdd vss rppd w=4u l=5u ; 342 ohm beside the coil's 1.38 kOhm gives 274 ohm, tank Q 2.0; the gain given up keeps the followers out of clipping at the IIP3 drive
xrqn ld_n vdd vss rppd w=4u l=5u

* followers
xm3p vdd ld_p s_p vss sg13_lv_nmos w=20u l=0.13u m=4 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1 ; 80 um in 4 fingers at 2.4 mA into 50 ohm with 250 fF
xm3n vdd ld_n s_n vss sg13_lv_nmos w=20u l=0.13u m=4 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1
xm4p s_p nbias vss vss sg13_lv_nmos w={m1_finger} l=0.13u m=24 as={0.19u*m1_finger} ad={0.19u*m1_finger} ps={m1_finger+0.38u} pd={m1_finger+0.38u} ; 24 times the mirror diode, 2.4 mA, the most the power row allows; plain card, since its gate is at RF ground
xm4n s_n nbias vss vss sg13_lv_nmos w={m1_finger} l=0.13u m=24 as={0.19u*m1_finger} ad={0.19u*m1_finger} ps={m1_finger+0.38u} pd={m1_finger+0.38u}
xcoutp s_p rfout_p cap_cmim w=36.5u l=36.5u ; 2 pF, 14 ohm at 5.50 GHz
xcoutn s_n rfout_n cap_cmim w=36.5u l=36.5u
.ends ebenor5_load_follower
