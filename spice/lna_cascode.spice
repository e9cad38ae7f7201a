* main cascode

.subckt lna_cascode x ld vdd vss
xm2 ld vdd x vss sg13_lv_nmos w=4u l=0.13u m=12 as=0.76p ad=0.76p ps=4.38u pd=4.38u rfmode=1 ; 12 of the 38 conducting cascode fingers, the share kept in low gain
.ends lna_cascode
