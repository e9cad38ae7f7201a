* Ebenor 2.4 as delivered: the core with the RF pad protection at rfin

.include ebenor_lna.spice
.include rf_esd.spice

.subckt ebenor_ip rfin src ld rfout mode en iref vdd vss
xcore rfin src ld rfout mode en iref vdd vss ebenor_lna
xesd rfin vdd vss rf_esd
.ends ebenor_ip
