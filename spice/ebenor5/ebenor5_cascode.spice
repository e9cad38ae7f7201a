* main cascode pair

.subckt ebenor5_cascode x_p x_n ld_p ld_n vdd vss
xm2p ld_p vdd x_p vss sg13_lv_nmos w=4u l=0.13u m=6 as=0.76p ad=0.76p ps=4.38u pd=4.38u rfmode=1 ; 6 of the 20 conducting fingers, the share kept in low gain
xm2n ld_n vdd x_n vss sg13_lv_nmos w=4u l=0.13u m=6 as=0.76p ad=0.76p ps=4.38u pd=4.38u rfmode=1

* estimated wire loads
xwxp x_p vss cparasitic c=15f
xwxn x_n vss cparasitic c=15f
.ends ebenor5_cascode
