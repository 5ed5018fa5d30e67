Settling of the first integrator in the running loop: front end, both integrators, comparator and latch

.param vdd=1.2
.param mode=0
.param ramp=1

* SUPPLY AND BIAS CURRENT
* ramped from 0 V with ramp = 1, on from the start with ramp = 0
Vdda vdda 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
Ibias vdda ibias 5u
Rbias vdda ibias 10Meg
Cbias ibias 0 1p

* CLOCK, RESET AND MODE
* The clock and reset sources, with their step times, are added by the script.
Rclk clk_src clk_in 1k
Xclk mod_clk clk_in vdda 0 sg13g2_buf_2
Rrst rst_src rst_in 1k
Xrst int_reset rst_in vdda 0 sg13g2_buf_2
Vmode mode_src 0 {mode*vdd}
Rmode mode_src mode_in 1k
Xmode mode_q mode_in vdda 0 sg13g2_buf_1

* CELLS
Xbias ibias mode_q vbp_fe vbp_op vcmi vrref vdda 0 bias
Xclkgen mod_clk int_reset p1e p1e_b p2e p2e_b p1 p1_b p2 p2_b p1e_run p1e_rst p2e_run p2e_rst
+ p1_run p2_run p1_rst cmp_clk lat_en vdda 0 clockgen
Xfe pl_vbe_p pl_vbe_n pl_dvbe_p pl_dvbe_n vbe1 vbe2 bs p1_run p1_rst p2 vbp_fe vdda 0 frontend
Xint1 pl_vbe_p pl_vbe_n pl_dvbe_p pl_dvbe_n out_p out_n out_p out_n x_p x_n
+ p1e p1e_b p2e p2e_b p1e_run p1e_rst p2_b vbp_op vcmi vrref vdda 0 integrator1
Xint2 out_p out_n out2_p out2_n out2_p out2_n x2_p x2_n bs
+ p1e p1e_b p2e p2e_b p2e_run p2e_rst p1_b p2 vbp_op vcmi vrref vdda 0 integrator2
Xcmp out2_p out2_n cmp_clk q qb p1e vcmi vdda 0 comparator
Xlatch q lat_en bs vdda 0 latch

* WIRE LOAD
Cw_bs bs 0 30f

.end
