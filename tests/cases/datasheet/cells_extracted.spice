* The cells of bench opamp_loop
* integrator1, extracted by Magic
.subckt integrator1 a b
.ends
