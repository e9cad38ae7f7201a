* Ebenor 5 as delivered: the core with the RF pad protection at both inputs

.include ebenor5_lna.spice
.include ../rf_esd.spice

.subckt ebenor5_ip rfin_p rfin_n src_p src_n ld_p ld_n rfout_p rfout_n mode en iref vdd vss
xcore rfin_p rfin_n src_p src_n ld_p ld_n rfout_p rfout_n mode en iref vdd vss ebenor5_lna
xesd_p rfin_p vdd vss rf_esd
xesd_n rfin_n vdd vss rf_esd
.ends ebenor5_ip
