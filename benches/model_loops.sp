Block runs for the modulator model: both integrators in reset, and the front end at rest

.param vdd=1.2
.param reset1_drop=0.3
.param level1=0.42
.param reset2_drop=0.35
.param level2=0.39
.option rshunt=1e12
* Gmin stepping from the start, as the default Newton iterations took about 380 for each
* operating point and every AC run repeats it. Source stepping alone was tried and failed on
* some mismatch samples at slow_cold, where ngspice then fell back to a transient operating
* point that did not end in 600 s.
.option noopiter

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
* One bias cell serves both fixtures, as it serves both integrators on the die.
Xbias ibias mode_q vbp_fe vbp_op vcmi vrref vdda 0 bias

* FIXTURE R1: FIRST INTEGRATOR IN RESET
* Phase 2 held: the first integrator resets, the second integrates, the front end rests.
Xfe_r fe_vbe_p fe_vbe_n fe_dvbe_p fe_dvbe_n vbe1 vbe2 low low low high vbp_fe vdda 0 frontend
* plate drives, shorts at DC
Vr_vbe_p fe_vbe_p r_vbe_p dc 0 ac 0
Vr_vbe_n fe_vbe_n r_vbe_n dc 0 ac 0
Vr_dvbe_p fe_dvbe_p r_dvbe_p dc 0 ac 0
Vr_dvbe_n fe_dvbe_n r_dvbe_n dc 0 ac 0
Xint1_r r_vbe_p r_vbe_n r_dvbe_p r_dvbe_n r_opout_p r_opout_n r_out_p r_out_n r_x_p r_x_n
+ low high high low low low low vbp_op vcmi vrref vdda 0 integrator1
Xint2_r r_out_p r_out_n r2_out_p r2_out_n r2_out_p r2_out_n r2_x_p r2_x_n low
+ low high high low high low high high vbp_op vcmi vrref vdda 0 integrator2
* opamp output to the integrator output, driven for the opamp's gain
Vr_i r_opout_p r_out_p dc 0 ac 0
Vr_n r_opout_n r_out_n 0
* Levels that the level-shift and integrating capacitors hold by charge. The inductors set
* them at DC and are open at every analysed frequency.
Vr_level r_level 0 {vdd - reset1_drop}
Lr_op r_out_p r_level 1e15
Lr_on r_out_n r_level 1e15
Lr_xp r_x_p vcmi 1e15
Lr_xn r_x_n vcmi 1e15
Lr2_op r2_out_p r_level 1e15
Lr2_on r2_out_n r_level 1e15
Lr2_xp r2_x_p vcmi 1e15
Lr2_xn r2_x_n vcmi 1e15
* Each floating plate at its reset level, the reset level less the phase-1 output plus the
* summing node. The current of each source is the charge leaving that plate.
Br_plate_p xint1_r.b_p 0 V = v(r_level) - {level1}*v(vdda) + v(vcmi)
Br_plate_n xint1_r.b_n 0 V = v(r_level) - {level1}*v(vdda) + v(vcmi)
* current into Q1's node for its impedance
Ir_vbe1 0 vbe1 dc 0 ac 0

* FIXTURE R2: SECOND INTEGRATOR IN RESET
* Phase 1 held: the second integrator resets, the first integrates, the comparator's level
* shift is held at its bias.
Xfe_s s_vbe_p s_vbe_n s_dvbe_p s_dvbe_n s_vbe1 s_vbe2 low high low low vbp_fe vdda 0 frontend
Xint1_s s_vbe_p s_vbe_n s_dvbe_p s_dvbe_n s1_out_p s1_out_n s1_out_p s1_out_n s1_x_p s1_x_n
+ high low low high high low high vbp_op vcmi vrref vdda 0 integrator1
* first integrator's output to the second's input, driven for the reset level's transfer
Vs_in_p s1_out_p s_in_p dc 0 ac 0
Vs_in_n s1_out_n s_in_n dc 0 ac 0
Xint2_s s_in_p s_in_n s_opout_p s_opout_n s_out_p s_out_n s_x_p s_x_n low
+ high low low high low low low low vbp_op vcmi vrref vdda 0 integrator2
Xcmp_s s_out_p s_out_n high s_q s_qb high vcmi vdda 0 comparator
Vs_i s_opout_p s_out_p dc 0 ac 0
Vs_n s_opout_n s_out_n 0
Vs_level s_level 0 {vdd - reset2_drop}
Vs_common s_common 0 {level1*vdd}
Ls_op s_out_p s_level 1e15
Ls_on s_out_n s_level 1e15
Ls_xp s_x_p vcmi 1e15
Ls_xn s_x_n vcmi 1e15
Ls1_op s1_out_p s_common 1e15
Ls1_on s1_out_n s_common 1e15
Ls1_xp s1_x_p vcmi 1e15
Ls1_xn s1_x_n vcmi 1e15

.end
