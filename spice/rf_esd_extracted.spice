* rf_esd, extracted by the project: the kit's two ESD diodes, which Magic can't extract, and the wiring
* capacitance that Magic finds between pad, vdd and vss (its whole 57.21 fF). Values typed from the
* cells/rf_esd/flat.spice of `signoff run signoff/ebenor_core.toml --only pex` on the rf_esd that
* layout/pads.py draws, where label0x, label1x and label2x are pad, vdd and vss (the order of the cell's
* labels; Magic puts label1x in the n-well and label2x on the substrate). Measure again after any change
* to that drawing.

.subckt rf_esd pad vdd vss
xdvdd vdd pad vss diodevdd_2kv
xdvss vdd pad vss diodevss_2kv
cpad_vdd pad vdd 13.8492f
cpad_vss pad vss 16.0285f
cvdd_vss vdd vss 27.3313f
.ends rf_esd
