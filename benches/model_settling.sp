Settling of the first integrator: two phases 1 held long, after a delta-VBE step and after a VBE step

.param vdd=1.2
.param mode=0
.param vhigh=0.76
.param vlow=0.70
.param vbe=0.73

* abstol as in the hold bench, whose step collapsed on the bias input with the default
.option method=gear reltol=1e-4 abstol=1e-13

* SUPPLY AND BIAS CURRENT
Vdda vdda 0 pwl(0 0 1u {vdd})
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

* INPUT PLATES
* From sources that the script adds. The first long phase steps the delta-VBE plates by
* vhigh - vlow in opposite directions, as a bs = 0 cycle does; the second steps the VBE
* plates by vbe, as a bs = 1 cycle does.
Rvp vp_src pl_vbe_p 1k
Rvn vn_src pl_vbe_n 1k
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

.end
