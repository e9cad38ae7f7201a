* main cascode

.subckt lna_cascode x ld vdd vss
xm2 ld vdd x vss sg13_lv_nmos w=8u l=0.13u m=6 as=1.52p ad=1.52p ps=8.38u pd=8.38u rfmode=1 ; 6 of the 20 conducting cascode fingers, the share kept in low gain
.ends lna_cascode
