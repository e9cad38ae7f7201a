* supply decoupling

.subckt ebenor5_decap vdd vss
xc1 vdd vss cap_cmim w=75u l=48u ; 5.4 pF, under the 8 pF of the kit's largest single MIM; 75 by 48 um so that two fill the width of the core
xc2 vdd vss cap_cmim w=75u l=48u
.ends ebenor5_decap
