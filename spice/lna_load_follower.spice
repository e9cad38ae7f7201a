* tuned load and source follower

.subckt lna_load_follower ld rfout nbias vdd vss

* tank
xct ld vdd cap_cmim w=24.8u l=24.8u ; 0.92 pF with about 0.5 pF of device and wiring load tunes 3 nH to 2.44 GHz on the extracted core
xrq ld vdd vss rppd w=10u l=4.8u ; 132 ohm beside the coil's 460 ohm sets the load near 103 ohm, 1 dB under the first cut to balance the gain and IIP3 margins

* follower
xm3 vdd ld s vss sg13_lv_nmos w=20u l=0.13u m=16 as=3.8p ad=3.8p ps=20.38u pd=20.38u rfmode=1 ; 20 um fingers keep the instance count low; gm 45 mS at tt drives 50 ohm with 250 fF
xm4 s nbias vss vss sg13_lv_nmos w=4u l=0.13u m=64 as=0.76p ad=0.76p ps=4.38u pd=4.38u ; 32 times the mirror diode, 3.61 mA at tt; plain card, since its gate is at RF ground
xcout s rfout cap_cmim w=51.6u l=51.6u ; 4 pF, 16 ohm at 2.44 GHz
.ends lna_load_follower
