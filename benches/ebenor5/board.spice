* application circuit around Ebenor 5: coils of both halves, reference current, mode and enable drivers

* lg and ls are matched on the extracted core with the pad cell rf_esd at both inputs, which puts the least
* Sdd11 near 5.5 GHz at every corner
.param lg = 3.1n
.param ls = 0.9n
.param ld = 4n
.param iref_start = 100u

* both sources return through src_return, so a bench senses the pair as one
* the load coils return at the ip's own vdd pin: a tank split between that pin and the board's supply
* is driven by the supply wire's voltage, and its common mode oscillates
.subckt board5 rfport_p rfport_n rfout_p rfout_n drive mode enable en vdd pin src_return vss
xlgp rfport_p rfin_p coil5_q10 l={lg}
xlgn rfport_n rfin_n coil5_q10 l={lg}
xlsp src_p src_return coil5_q10 l={ls}
xlsn src_n src_return coil5_q10 l={ls}
xldp ld_p pin coil5_q10 l={ld}
xldn ld_n pin coil5_q10 l={ld}
iref vdd iref pwl(0 {iref_start} 100n 100u)
xdriver mode drive vdd vss sg13g2_inv_1
xenable en enable vdd vss sg13g2_inv_1
xdut rfin_p rfin_n src_p src_n ld_p ld_n rfout_p rfout_n mode en iref pin vss ebenor5_ip
.ends board5
