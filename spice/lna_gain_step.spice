* current-steering gain step and its mode driver

.subckt lna_gain_step x ld mode vdd vss

* steering pair
xmsl ld gate_load x vss sg13_lv_nmos w=8u l=0.13u m=14 as=1.52p ad=1.52p ps=8.38u pd=8.38u rfmode=1 ; 14 fingers against 6 in the main cascode, 20 log(20/6) = 10.5 dB less the output load
xmsd vdd gate_dump x vss sg13_lv_nmos w=8u l=0.13u m=14 as=1.52p ad=1.52p ps=8.38u pd=8.38u rfmode=1 ; same as msl, so node x sees 20 fingers in both modes

* mode driver
xmn1 gate_dump mode vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; about 2 kOhm against the 2 pF bypass, tau near 4 ns
xmp1 gate_dump mode vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; holds the on gate at vdd
xmn2 gate_load gate_dump vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp2 gate_load gate_dump vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* gate bypass
xcbl gate_load vss cap_cmim w=36.5u l=36.5u ; 2 pF, RF ground for the on device's gate
xcbd gate_dump vss cap_cmim w=36.5u l=36.5u
.ends lna_gain_step
