Block runs for the modulator model: the capacitors of both integrators, integrating

.param vdd=1.2
.param level1=0.42
.param level2=0.39
.option rshunt=1e12
.option noopiter gminsteps=0 srcsteps=1

* SUPPLY AND BIAS CURRENT
Vdda vdda 0 {vdd}
Ibias vdda ibias 5u
Rbias vdda ibias 10Meg

* STATIC LEVELS
Vhigh high_in 0 {vdd}
Vlow low_in 0 0
Rhigh high_in high_src 1k
Rlow low_in low_src 1k
Xhigh high high_src vdda 0 sg13g2_buf_2
Xlow low low_src vdda 0 sg13g2_buf_2
Vmode mode_source 0 0
Rmode mode_source mode_in 1k
Xmode mode_q mode_in vdda 0 sg13g2_buf_1

* BIAS
Xbias ibias mode_q vbp_fe vbp_op vcmi vrref vdda 0 bias

* FIXTURE C1: FIRST INTEGRATOR INTEGRATING
* Phase 1 held with every port that carries charge into the summing nodes driven by a
* source. Each summing node sits on 1 F through a probe, so the probe's current is the
* charge that a driven port sends into it.
Vc_vbe_p c_vbe_p 0 dc 0.7 ac 0
Vc_vbe_n c_vbe_n 0 dc 0.7 ac 0
Vc_dvbe_p c_dvbe_p 0 dc 0.7 ac 0
Vc_dvbe_n c_dvbe_n 0 dc 0.7 ac 0
Vc_out_p c_out_p 0 dc {level1*vdd} ac 0
Vc_out_n c_out_n 0 dc {level1*vdd} ac 0
Xint1_c c_vbe_p c_vbe_n c_dvbe_p c_dvbe_n c_opout_p c_opout_n c_out_p c_out_n c_x_p c_x_n
+ high low low high high low high vbp_op vcmi vrref vdda 0 integrator1
Vc_x_p c_x_p c_hold_p dc 0 ac 0
Vc_x_n c_x_n c_hold_n dc 0 ac 0
Cc_hold_p c_hold_p 0 1
Cc_hold_n c_hold_n 0 1
Rc_hold_p c_hold_p vcmi 10Meg
Rc_hold_n c_hold_n vcmi 10Meg

* FIXTURE C3: FIRST INTEGRATOR IN RESET, FLOATING PLATES HELD
* Phase 2 held, on the same plate and output drives as fixture C1. A plate's coupling into
* the floating plate B goes back into the state when the plate returns in reset, so it
* carries no charge over a cycle; the sources on B read it.
Xint1_e c_vbe_p c_vbe_n c_dvbe_p c_dvbe_n e_opout_p e_opout_n c_out_p c_out_n e_x_p e_x_n
+ low high high low low low low vbp_op vcmi vrref vdda 0 integrator1
Ce_hold_p e_x_p 0 1
Ce_hold_n e_x_n 0 1
Re_hold_p e_x_p vcmi 10Meg
Re_hold_n e_x_n vcmi 10Meg
Ve_b_p xint1_e.b_p 0 dc {vdd - 0.3 - level1*vdd + 0.2}
Ve_b_n xint1_e.b_n 0 dc {vdd - 0.3 - level1*vdd + 0.2}

* FIXTURE C2: SECOND INTEGRATOR INTEGRATING
Vd_in_p d_in_p 0 dc {level1*vdd} ac 0
Vd_in_n d_in_n 0 dc {level1*vdd} ac 0
Vd_out_p d_out_p 0 dc {level2*vdd} ac 0
Vd_out_n d_out_n 0 dc {level2*vdd} ac 0
Xint2_d d_in_p d_in_n d_opout_p d_opout_n d_out_p d_out_n d_x_p d_x_n low
+ low high high low high low high high vbp_op vcmi vrref vdda 0 integrator2
Vd_x_p d_x_p d_hold_p dc 0 ac 0
Vd_x_n d_x_n d_hold_n dc 0 ac 0
Cd_hold_p d_hold_p 0 1
Cd_hold_n d_hold_n 0 1
Rd_hold_p d_hold_p vcmi 10Meg
Rd_hold_n d_hold_n vcmi 10Meg

* FEEDBACK CAPACITOR
* The second integrator's feedback plates are driven by its own gates, so its capacitor
* is measured alone, at the size that the netlist gives it.
Vf_drive f_drive 0 dc 0 ac 0
Vf_probe f_probe 0 0
XCf_probe f_drive f_probe cap_cmim w={feedback_w} l={feedback_l}

.end
