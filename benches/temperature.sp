Front end with its bias and the first integrator, DC points over temperature

.param vdd=1.2

* SUPPLY AND BIAS CURRENT
Vdda vdda 0 {vdd}
Ibias vdda ibias 5u
Rbias vdda ibias 10Meg

* STATIC PHASES
* Phase 2 is held, so the front-end plates rest on their diodes and the first integrator is in reset.
Rhigh vdda high_in 1k
Rlow 0 low_in 1k
Xp2 p2 high_in vdda 0 sg13g2_buf_2
Xp2e p2e high_in vdda 0 sg13g2_buf_2
Xp1e_b p1e_b high_in vdda 0 sg13g2_buf_2
Xp1_run p1_run low_in vdda 0 sg13g2_buf_2
Xp1_rst p1_rst low_in vdda 0 sg13g2_buf_2
Xp1e p1e low_in vdda 0 sg13g2_buf_2
Xp1e_run p1e_run low_in vdda 0 sg13g2_buf_2
Xp1e_rst p1e_rst low_in vdda 0 sg13g2_buf_2
Xp2e_b p2e_b low_in vdda 0 sg13g2_buf_2
Xp2_b p2_b low_in vdda 0 sg13g2_buf_2
Xbs bs low_in vdda 0 sg13g2_buf_2

* MODE
Vmode mode_source 0 0
Rmode mode_source mode_in 1k
Xmode mode_q mode_in vdda 0 sg13g2_buf_2

* CELLS
Xbias ibias mode_q vbp_fe vbp_op vcmi vrref vdda 0 bias
Xfe fe_vbe_p fe_vbe_n fe_dvbe_p fe_dvbe_n vbe1 vbe2 bs p1_run p1_rst p2 vbp_fe vdda 0 frontend
Xint1 pl_vbe_p pl_vbe_n pl_dvbe_p pl_dvbe_n out_p out_n out_p out_n xs_p xs_n
+ p1e p1e_b p2e p2e_b p1e_run p1e_rst p2_b vbp_op vcmi vrref vdda 0 integrator1

* PLATE DRIVES
* Shorts at DC. In the AC runs one pair of plates at a time is driven with 1 V, and the
* current that arrives at the summing node gives the capacitance that moves charge into it.
* The plates' own capacitance to ground and to other nets carries no charge into it.
Vvbe_p fe_vbe_p pl_vbe_p dc 0 ac 1
Vvbe_n fe_vbe_n pl_vbe_n dc 0 ac 1
Vdvbe_p fe_dvbe_p pl_dvbe_p dc 0 ac 1
Vdvbe_n fe_dvbe_n pl_dvbe_n dc 0 ac 1

* SUMMING NODES
* In reset the opamp's loop closes only through the level-shift capacitor, so at DC the
* summing nodes would float. 10 Mohm to vcmi gives them their reset level, and the opamp
* outputs then rest near a rail, which nothing here reads.
Rhold_p x_p vcmi 10Meg
Rhold_n x_n vcmi 10Meg

* SUMMING-NODE PROBES
* Shorts at DC. 1 F holds each summing node at AC ground, so the probe reads the current
* that a driven plate sends into it.
Vx_p xs_p x_p 0
Vx_n xs_n x_n 0
Cx_p x_p 0 1
Cx_n x_n 0 1

* NEXT STAGE
* the second integrator's input capacitors, 0.5 pF to its held summing node
XCload_p out_p vcmi cap_cmim w=18.2u l=18.2u
XCload_n out_n vcmi cap_cmim w=18.2u l=18.2u

* FLOATING PLATES AT THEIR RESET LEVEL
* Reset level less the output's level in phase 1 (0.45 vdda) plus the summing node's.
* The current from each source is the current leaving that plate.
Bplate_p xint1.b_p 0 V = v(vrref) - 0.45*v(vdda) + v(vcmi)
Bplate_n xint1.b_n 0 V = v(vrref) - 0.45*v(vdda) + v(vcmi)

.end
