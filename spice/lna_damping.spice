* supply damping

* 10.0 pF in series with 22.0 ohm at tt, drawn from DAMPING_PLATE and DAMPING_RESISTOR in layout/ebenor_lna.py
.subckt lna_damping vdd vss
xcd1 vdd bottom cap_cmim w=77u l=28.8u ; over the cascode block, left of the mode and vdd pins
xcd2 vdd bottom cap_cmim w=77u l=28.8u ; over the upper decoupling plates
xcd3 vdd bottom cap_cmim w=77u l=28.8u ; same, beside the resistor
xrd bottom vss vss rppd w=15u l=1u ; wide and short, because it carries the RF current of the supply loop
.ends lna_damping
