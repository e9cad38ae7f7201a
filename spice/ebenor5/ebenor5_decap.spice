* supply decoupling

.subckt ebenor5_decap vdd vss
xc1 vdd vss cap_cmim w=60u l=60u ; 5.4 pF, under the kit's largest single MIM
xc2 vdd vss cap_cmim w=60u l=60u
.ends ebenor5_decap
