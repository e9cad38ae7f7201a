* ebenor two-tone intercept on transistors in low gain

.include twotone.spice
.param drive_level = {vdd}

.end
