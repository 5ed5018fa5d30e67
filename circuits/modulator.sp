* Modulator: every analog block of the sensor, joined as on the die
.subckt modulator ibias mod_clk_in int_reset_in mode_in bs vbe1 vbe2 out1_p out1_n out2_p out2_n
+ x1_p x1_n x2_p x2_n vdda vssa

* LOGIC INPUTS
Xbuf_clk mod_clk mod_clk_in vdda vssa sg13g2_buf_2
Xbuf_rst int_reset int_reset_in vdda vssa sg13g2_buf_2
Xbuf_mode mode_q mode_in vdda vssa sg13g2_buf_1

* BLOCKS
Xbias ibias mode_q vbp_fe vbp_op vcmi vrref vdda vssa bias
Xclkgen mod_clk int_reset p1e p1e_b p2e p2e_b p1 p1_b p2 p2_b p1e_run p1e_rst p2e_run p2e_rst
+ p1_run p2_run p1_rst cmp_clk lat_en vdda vssa clockgen
Xfe pl_vbe_p pl_vbe_n pl_dvbe_p pl_dvbe_n vbe1 vbe2 bs p1_run p1_rst p2 vbp_fe vdda vssa frontend
Xint1 pl_vbe_p pl_vbe_n pl_dvbe_p pl_dvbe_n out1_p out1_n out1_p out1_n x1_p x1_n
+ p1e p1e_b p2e p2e_b p1e_run p1e_rst p2_b vbp_op vcmi vrref vdda vssa integrator1
Xint2 out1_p out1_n out2_p out2_n out2_p out2_n x2_p x2_n bs
+ p1e p1e_b p2e p2e_b p2e_run p2e_rst p1_b p2 vbp_op vcmi vrref vdda vssa integrator2
Xcmp out2_p out2_n cmp_clk q qb p1e vcmi vdda vssa comparator
Xlatch q lat_en bs vdda vssa latch

* WIRE LOADS
* wire load estimate, bs runs to the front end, the second integrator and the logic
Cw_bs bs vssa 30f
.ends modulator
