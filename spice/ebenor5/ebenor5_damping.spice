* supply damping

.subckt ebenor5_damping vdd vss
xcd1 vdd damp cap_cmim w=57.7u l=57.7u ; 5.0 pF, with xcd2 as large as the decoupling bank, so the resistor damps the bank's resonance with the supply wires
xcd2 vdd damp cap_cmim w=57.7u l=57.7u
xrd damp vss vss rppd w=20u l=1.25u ; 20 ohm, near 1.45 sqrt(2 nH / 10.8 pF) for a damper as large as the bank; common-mode K is flat within 10% from 16.5 to 23 ohm
.ends ebenor5_damping
