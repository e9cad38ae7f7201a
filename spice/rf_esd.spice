* RF pad protection: one 2 kV diode from the pad to each supply, the kit's ESD pair

.subckt rf_esd pad vdd vss
xdvdd vdd pad vss diodevdd_2kv ; pad to vdd, its guard ring on vss
xdvss vdd pad vss diodevss_2kv ; pad to vss, its guard ring on vdd
.ends rf_esd
