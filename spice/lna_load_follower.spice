* tuned load and source follower

.subckt lna_load_follower ld rfout nbias vdd vss

* tank
xct ld vdd cap_cmim w=22.5u l=22.5u ; 1.05 pF with about 0.35 pF of device load tunes 3 nH to 2.44 GHz
xrq ld vdd vss rppd w=10u l=5.5u ; 112 ohm beside the coil's 460 ohm sets the load near 90 ohm

* follower
xm3 vdd ld s vss sg13_lv_nmos w=10u l=0.13u m=32 as=1.9p ad=1.9p ps=10.38u pd=10.38u rfmode=1 ; 10 um fingers; gm near 50 mS drives 50 ohm with 250 fF
xm4 s nbias vss vss sg13_lv_nmos w=4u l=0.13u m=64 as=0.76p ad=0.76p ps=4.38u pd=4.38u rfmode=1 ; 32 times the mirror diode, 3.2 mA
xcout s rfout cap_cmim w=51.6u l=51.6u ; 4 pF, 16 ohm at 2.44 GHz
.ends lna_load_follower
