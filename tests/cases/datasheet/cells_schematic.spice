* The cells of bench opamp_loop
.subckt integrator1 a b
.ends
