* inductively degenerated input device

.subckt lna_input rfin g x src vss
xcin g rfin cap_cmim w=63.2u l=63.2u ; 6.0 pF, 11 ohm at 2.44 GHz; bottom plate on rfin keeps its substrate load off the gate
xm1 x g src vss sg13_lv_nmos w=4u l=0.13u m=80 as=0.76p ad=0.76p ps=4.38u pd=4.38u rfmode=1 ; 80 fingers of 4 um, 320 um for Qs near 2.5 with the Miller term at 4 mA
.ends lna_input
