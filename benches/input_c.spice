* ebenor input capacitance of M1 in high gain, with the source grounded

.include ../spice/coil_q10.spice
.include ../spice/ebenor_lna.spice

.param ld = 3n

vsupply vdd 0 dc {vdd}
vdrive drive 0 dc 0
xdriver mode drive vdd 0 sg13g2_inv_1
iref vdd iref dc 100u
xld ld vdd coil_q10 l={ld}
vin rfin 0 dc 0 ac 1
cmixer rfout 0 250f
rload rfout 0 50
xdut rfin 0 ld rfout mode vdd iref vdd 0 ebenor_lna

* a lone copy of cin at the same corner, so its value can be taken out of the series pair
vreference reference 0 dc 0 ac 1
xreference reference 0 cap_cmim w=63.2u l=63.2u

.control
ac lin 1 2.44e9 2.44e9
let omega = 2*pi*2.44e9
let z_in = 1/(-i(vin))
let c_series_ff = -1e15/(omega*imag(z_in))
let c_coupling_ff = 1e15*imag(-i(vreference))/omega
let c_in_ff = 1/(1/c_series_ff - 1/c_coupling_ff)
let r_in_ohm = real(z_in)
print c_series_ff c_coupling_ff c_in_ff r_in_ohm
.endc

.end
