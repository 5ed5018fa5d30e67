One fast-mode conversion of the whole sensor, logic in co-simulation

.param vdd=1.2
.param mode=0
.param tramp=2u
.param trelease=3u
.param tstop=152u

* SUPPLY AND BIAS CURRENT
Vdda vdda 0 pwl(0 0 {tramp} {vdd})
Vbench vbench 0 pwl(0 0 {tramp} {vdd})
Ibias vbench ibias 5u
Rbias vbench ibias 10Meg
Cbias ibias 0 1p

* CLOCK AND CONTROLS
Vclk clk_src 0 pulse(0 {vdd} {trelease - 500n} 1n 1n 124n 250n)
Rclk clk_src clk 1k
Cclk clk 0 20f
Vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + 1n} {vdd})
Ven en 0 {vdd}
Vmode mode 0 {mode*vdd}

* LOGIC
* One bridge threshold for both levels, because an unknown state between two
* thresholds reaches Icarus as x, and 0 to x to 1 counts as two rising edges.
Abridge_in [clk rst_n en mode bs] [d_clk d_rst_n d_en d_mode d_bs] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
Alogic [d_clk d_rst_n d_en d_mode d_bs]
+ [d_mod_clk d_int_reset d_mode_q d_valid d_fault d_ot d_dout_mode
+  d_dout18 d_dout17 d_dout16 d_dout15 d_dout14 d_dout13 d_dout12 d_dout11 d_dout10
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] tsensor_logic
.model tsensor_logic d_cosim simulation="ivlng" sim_args=["tsensor_cosim.vvp"]
Abridge_out [d_mod_clk d_int_reset d_mode_q] [mod_clk int_reset mode_q] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Abridge_result [d_valid d_dout18 d_dout17 d_dout16 d_dout15 d_dout14 d_dout13 d_dout12 d_dout11
+ d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ [valid dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6
+ dout5 dout4 dout3 dout2 dout1 dout0] result_out
.model result_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
Rmod_clk mod_clk mod_clk_in 1k
Rint_reset int_reset int_reset_in 1k
Rmode_q mode_q mode_in 1k

* The diodes' nodes step by a dVBE whenever a 1.75 pF plate joins them, and at fast_hot
* the default ten Newton iterations a time point stopped the run in Q1.
.option itl4=100

* SENSOR
Xmod ibias mod_clk_in int_reset_in mode_in bs vbe1 vbe2 out1_p out1_n out2_p out2_n
+ x1_p x1_n x2_p x2_n vdda 0 modulator

.control
save i(vdda) v(xmod.p1e) v(xmod.p2e) v(bs) v(vbe1) v(vbe2) v(out1_p) v(out1_n) v(out2_p) v(out2_n)
+ v(x1_p) v(x1_n) v(x2_p) v(x2_n) v(xmod.xint1.b_p) v(xmod.xint1.b_n) v(xmod.xint2.b_p) v(xmod.xint2.b_n)
+ v(int_reset) v(valid) v(dout18) v(dout17) v(dout16) v(dout15) v(dout14) v(dout13) v(dout12) v(dout11)
+ v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xmod.xcmp.gate_p) v(xmod.xcmp.gate_n)
* With A devices present ngspice lowers trtol to 1 for the whole circuit, which doubles
* the run time. The bridges need no tighter truncation error than the analog, so the
* default is kept.
set xtrtol=7
tran 1n 152u 0 20n uic
wrdata conversion.txt i(vdda) v(xmod.p1e) v(xmod.p2e) v(bs) v(vbe1) v(vbe2) v(out1_p) v(out1_n)
+ v(out2_p) v(out2_n) v(x1_p) v(x1_n) v(x2_p) v(x2_n) v(xmod.xint1.b_p) v(xmod.xint1.b_n)
+ v(xmod.xint2.b_p) v(xmod.xint2.b_n) v(int_reset) v(valid) v(dout18) v(dout17) v(dout16)
+ v(dout15) v(dout14) v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6)
+ v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xmod.xcmp.gate_p) v(xmod.xcmp.gate_n)
.endc

.end
