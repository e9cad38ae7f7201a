* current-steering gain step of both halves and the mode driver

.subckt ebenor5_gain_step x_p x_n ld_p ld_n mode vdd vss

* steering pairs
xmslp ld_p gate_load x_p vss sg13_lv_nmos w=8u l=0.13u m=7 as=1.52p ad=1.52p ps=8.38u pd=8.38u rfmode=1 ; 7 against 3 in the main cascode, 20 log(10/3) = 10.5 dB before the output load
xmsdp vdd gate_dump x_p vss sg13_lv_nmos w=8u l=0.13u m=7 as=1.52p ad=1.52p ps=8.38u pd=8.38u rfmode=1 ; same as mslp, so node x sees 10 fingers in both modes
xmsln ld_n gate_load x_n vss sg13_lv_nmos w=8u l=0.13u m=7 as=1.52p ad=1.52p ps=8.38u pd=8.38u rfmode=1
xmsdn vdd gate_dump x_n vss sg13_lv_nmos w=8u l=0.13u m=7 as=1.52p ad=1.52p ps=8.38u pd=8.38u rfmode=1

* mode driver, mode at vdd for high gain
xmn1 gate_dump mode vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; about 2 kOhm against the 2 pF bypass, tau near 4 ns
xmp1 gate_dump mode vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn2 gate_load gate_dump vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp2 gate_load gate_dump vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* gate bypass, shared by both halves, which cancel on it
xcbl gate_load vss cap_cmim w=36.5u l=36.5u ; 2 pF
xcbd gate_dump vss cap_cmim w=36.5u l=36.5u
.ends ebenor5_gain_step
