* application circuit around the IP: external coils, reference current, mode and enable drivers

.param lg = 7.3n
.param ls = 0.75n
.param ld = 3n
.param iref_start = 100u

* the load coil returns at the IP's own vdd pin, so the tank closes on one node however the pin is fed
.subckt board rfport rfout drive mode enable en vdd pin src_return vss
xlg rfport rfin coil_q10 l={lg}
xls src src_return coil_q10 l={ls}
xld ld pin coil_q10 l={ld}
iref vdd iref pwl(0 {iref_start} 100n 100u)
xdriver mode drive vdd vss sg13g2_inv_1
xenable en enable vdd vss sg13g2_inv_1
xdut rfin src ld rfout mode en iref pin vss ebenor_ip
.ends board
