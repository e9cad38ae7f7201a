* main cascode pair

.subckt ebenor5_cascode x_p x_n ld_p ld_n vdd vss
xm2p ld_p vdd x_p vss sg13_lv_nmos w=8u l=0.13u m=3 as=1.52p ad=1.52p ps=8.38u pd=8.38u rfmode=1 ; 3 of the 10 conducting fingers, the share kept in low gain
xm2n ld_n vdd x_n vss sg13_lv_nmos w=8u l=0.13u m=3 as=1.52p ad=1.52p ps=8.38u pd=8.38u rfmode=1
.ends ebenor5_cascode
