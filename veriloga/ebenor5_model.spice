* ebenor 5 model: one instance of the ebenor_lna module a half, for differential signals only
* the fitted card ebenor5_half is written by the model bench at each corner

.subckt ebenor5_model rfport_p rfport_n rfout_p rfout_n mode vdd vss
nhalf_p rfport_p rfout_p mode vdd vss ebenor5_half
nhalf_n rfport_n rfout_n mode vdd vss ebenor5_half
.ends ebenor5_model
