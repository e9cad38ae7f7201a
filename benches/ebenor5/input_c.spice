* ebenor 5 input capacitance of each half's M1 in high gain, with the sources grounded

.include ../../spice/ebenor5/coil_q10_5g5.spice
.include ../../spice/ebenor5/ebenor5_lna.spice

.param ld = 4n

vsupply vdd 0 dc {vdd}
* mode and en at vdd select high gain and run the amplifier
vdrive drive 0 dc 0
xdriver mode drive vdd 0 sg13g2_inv_1
iref vdd iref dc 100u
xldp ld_p vdd coil5_q10 l={ld}
xldn ld_n vdd coil5_q10 l={ld}
cmixer_p rfout_p 0 250f
cmixer_n rfout_n 0 250f
rload_p rfout_p 0 50
rload_n rfout_n 0 50

* differential drive, so the pair's centre stays at ac ground as it does in the match
vin_p rfin_p 0 dc 0 ac 1
vin_n rfin_n 0 dc 0 ac 1 180
xdut rfin_p rfin_n 0 0 ld_p ld_n rfout_p rfout_n mode vdd iref vdd 0 ebenor5_lna

* a lone copy of cin at the same corner, so its value can be taken out of the series pair
vreference reference 0 dc 0 ac 1
xreference reference 0 cap_cmim w=44.7u l=44.7u

.control
ac lin 1 5.5e9 5.5e9
let omega = 2*pi*5.5e9
let z_in_p = 1/(-i(vin_p))
let z_in_n = 1/i(vin_n)
let c_series_p_ff = -1e15/(omega*imag(z_in_p))
let c_series_n_ff = -1e15/(omega*imag(z_in_n))
let c_coupling_ff = 1e15*imag(-i(vreference))/omega
let c_in_p_ff = 1/(1/c_series_p_ff - 1/c_coupling_ff)
let c_in_n_ff = 1/(1/c_series_n_ff - 1/c_coupling_ff)
let r_in_p_ohm = real(z_in_p)
let r_in_n_ohm = real(z_in_n)
print c_series_p_ff c_series_n_ff c_coupling_ff c_in_p_ff c_in_n_ff r_in_p_ohm r_in_n_ohm
.endc

.end
