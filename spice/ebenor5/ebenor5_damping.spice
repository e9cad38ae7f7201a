* supply damping

.subckt ebenor5_damping vdd vss
xcd1 vdd damp cap_cmim w=48u l=69.35u ; 5.0 pF each, 48 by 69.35 um so that three and the resistor fill the width of the core, 15 pF in all: 10 pF left common-mode K at 1.36 once the input pads couple the supply into rfin
xcd2 vdd damp cap_cmim w=48u l=69.35u
xcd3 vdd damp cap_cmim w=48u l=69.35u
xrd damp vss vss rppd w=20u l=1u ; 16.5 ohm damps the two 1 nH supply wires against the bank near 1 GHz, and common-mode K moves by under 8% from 10 to 20 ohm
.ends ebenor5_damping
