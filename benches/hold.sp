Hold of the first integrator through its reset phases

.param vdd=1.2
.param mode=0
.param tper={500n*(1 + 3*mode)}
.param t0=2u
.param nreset=8
.param trun={t0 + nreset*tper}
.param nzero=8
.param tin={trun + nzero*tper}
.param tmove=15n
.param vhigh=0.76
.param vlow=0.70
.param tstop={tin + 20*tper}

* abstol is tightened from 1 pA: at slow_cold in high-resolution mode the step collapsed at
* 17 us on the bias input node with the default, a numerical failure, not a circuit one.
.option method=gear reltol=1e-4 abstol=1e-13
.tran 1n {tstop} 0 5n uic

* SUPPLY AND BIAS CURRENT
Vdda vdda 0 pwl(0 0 1u {vdd})
Ibias vdda ibias 5u
Rbias vdda ibias 10Meg
Cbias ibias 0 1p

* CLOCK, RESET AND MODE
Vclk clk_src 0 pulse(0 {vdd} {t0} 0.2n 0.2n {tper/2 - 0.2n} {tper})
Rclk clk_src clk_in 1k
Xclk mod_clk clk_in vdda 0 sg13g2_buf_2
Vrst rst_src 0 pwl(0 {vdd} {trun} {vdd} {trun + 0.2n} 0)
Rrst rst_src rst_in 1k
Xrst int_reset rst_in vdda 0 sg13g2_buf_2
Vmode mode_src 0 {mode*vdd}
Rmode mode_src mode_in 1k
Xmode mode_q mode_in vdda 0 sg13g2_buf_1

* INPUT PLATES
* The plates rest for nzero cycles after int_reset, so the integrator first holds a zero
* state. Then four cycles move alpha dVBE C into each half, and it holds that state.
Vhi hi_src 0 {vhigh}
Vlo lo_src 0 {vlow}
Rvp hi_src pl_vbe_n 1k
Rvn 0 pl_vbe_p 1k
Vdp dp_src 0 pwl(0 {vhigh}
+ {tin + 0*tper + tmove} {vhigh} {tin + 0*tper + tmove + 1n} {vlow}
+ {tin + 0.5*tper + tmove} {vlow} {tin + 0.5*tper + tmove + 1n} {vhigh}
+ {tin + 1*tper + tmove} {vhigh} {tin + 1*tper + tmove + 1n} {vlow}
+ {tin + 1.5*tper + tmove} {vlow} {tin + 1.5*tper + tmove + 1n} {vhigh}
+ {tin + 2*tper + tmove} {vhigh} {tin + 2*tper + tmove + 1n} {vlow}
+ {tin + 2.5*tper + tmove} {vlow} {tin + 2.5*tper + tmove + 1n} {vhigh}
+ {tin + 3*tper + tmove} {vhigh} {tin + 3*tper + tmove + 1n} {vlow}
+ {tin + 3.5*tper + tmove} {vlow} {tin + 3.5*tper + tmove + 1n} {vhigh})
Vdn dn_src 0 pwl(0 {vlow}
+ {tin + 0*tper + tmove} {vlow} {tin + 0*tper + tmove + 1n} {vhigh}
+ {tin + 0.5*tper + tmove} {vhigh} {tin + 0.5*tper + tmove + 1n} {vlow}
+ {tin + 1*tper + tmove} {vlow} {tin + 1*tper + tmove + 1n} {vhigh}
+ {tin + 1.5*tper + tmove} {vhigh} {tin + 1.5*tper + tmove + 1n} {vlow}
+ {tin + 2*tper + tmove} {vlow} {tin + 2*tper + tmove + 1n} {vhigh}
+ {tin + 2.5*tper + tmove} {vhigh} {tin + 2.5*tper + tmove + 1n} {vlow}
+ {tin + 3*tper + tmove} {vlow} {tin + 3*tper + tmove + 1n} {vhigh}
+ {tin + 3.5*tper + tmove} {vhigh} {tin + 3.5*tper + tmove + 1n} {vlow})
Rdp dp_src pl_dvbe_p 1k
Rdn dn_src pl_dvbe_n 1k

* CELLS
Xbias ibias mode_q vbp_fe vbp_op vcmi vrref vdda 0 bias
Xclkgen mod_clk int_reset p1e p1e_b p2e p2e_b p1 p1_b p2 p2_b p1e_run p1e_rst p2e_run p2e_rst
+ p1_run p2_run p1_rst cmp_clk lat_en vdda 0 clockgen
Xint pl_vbe_p pl_vbe_n pl_dvbe_p pl_dvbe_n out_p out_n out_p out_n x_p x_n
+ p1e p1e_b p2e p2e_b p1e_run p1e_rst p2_b vbp_op vcmi vrref vdda 0 integrator1

* LOADS
* the second integrator's input capacitors, 0.5 pF to its held summing node
XCload_p out_p vcmi cap_cmim w=18.2u l=18.2u
XCload_n out_n vcmi cap_cmim w=18.2u l=18.2u

.control
save v(p1e) v(p2e) v(xint.b_p) v(x_p) v(xint.b_n) v(x_n) v(out_p) v(out_n) v(int_reset) v(dp_src)
run
wrdata hold.txt v(p1e) v(p2e) v(xint.b_p) v(x_p) v(xint.b_n) v(x_n) v(out_p) v(out_n) v(int_reset) v(dp_src)
.endc

.end
