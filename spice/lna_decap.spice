* supply decoupling

.subckt lna_decap vdd vss
xcl1 vdd vss cap_cmim w=56.6u l=34.5u ; below the load, as tall as the space under it allows
xcl2 vdd vss cap_cmim w=56.6u l=34.5u
xch1 vdd vss cap_cmim w=73.7u l=20.5u ; above the load, under the vdd trunk
xch2 vdd vss cap_cmim w=73.7u l=20.5u
.ends lna_decap
