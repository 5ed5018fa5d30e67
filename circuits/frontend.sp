.subckt frontend pl_vbe_p pl_vbe_n pl_dvbe_p pl_dvbe_n vbe1 vbe2 bs p1_run p1_rst p2 vbp_fe vdda vssa

* DIODES
* The kit draws a 10 % area factor for every npn13G2 instance, whatever its Nx, and the
* ratio of the two diodes' areas adds (kT/q) ln(A1/A2) to dVBE. Four instances a diode,
* placed in common centroid, halve that draw. Nx = 2 doubles each emitter with the current,
* so the current density and VBE stay those of Nx = 1 at half the current, and the diodes'
* resistance nkT/qI halves. Self-heating is off: with the thermal node on, the long
* transient stopped with a NaN in it.
XQ1a vbe1 vbe1 vssa vssa npn13G2 Nx=2 selft=0
XQ1b vbe1 vbe1 vssa vssa npn13G2 Nx=2 selft=0
XQ1c vbe1 vbe1 vssa vssa npn13G2 Nx=2 selft=0
XQ1d vbe1 vbe1 vssa vssa npn13G2 Nx=2 selft=0
XQ2a vbe2 vbe2 vssa vssa npn13G2 Nx=2 selft=0
XQ2b vbe2 vbe2 vssa vssa npn13G2 Nx=2 selft=0
XQ2c vbe2 vbe2 vssa vssa npn13G2 Nx=2 selft=0
XQ2d vbe2 vbe2 vssa vssa npn13G2 Nx=2 selft=0

* UNIT CURRENT CELLS
* Each device is two fingers of the device of the diode on vbp_fe (gm/ID 11 at typ, long for
* the ratio), so 10 uA. Q1 takes 10 uA so that its node settles the delta-VBE plate within
* 13 ns at ss, 1.08 V, 125 C. Q2's devices keep only 0.24 V at slow_cold, where they lose 2 %
* of current against 0.5 V. Ten devices on Q2 set p = 10, at 12.5 uA an emitter as before.
XMU1 vbe1 vbp_fe vdda vdda sg13_lv_pmos w=40u l=4u ng=2 ad=9.6p as=11.6p pd=0.96u ps=41.16u
XMU2 vbe2 vbp_fe vdda vdda sg13_lv_pmos w=40u l=4u ng=2 ad=9.6p as=11.6p pd=0.96u ps=41.16u
XMU3 vbe2 vbp_fe vdda vdda sg13_lv_pmos w=40u l=4u ng=2 ad=9.6p as=11.6p pd=0.96u ps=41.16u
XMU4 vbe2 vbp_fe vdda vdda sg13_lv_pmos w=40u l=4u ng=2 ad=9.6p as=11.6p pd=0.96u ps=41.16u
XMU5 vbe2 vbp_fe vdda vdda sg13_lv_pmos w=40u l=4u ng=2 ad=9.6p as=11.6p pd=0.96u ps=41.16u
XMU6 vbe2 vbp_fe vdda vdda sg13_lv_pmos w=40u l=4u ng=2 ad=9.6p as=11.6p pd=0.96u ps=41.16u
XMU7 vbe2 vbp_fe vdda vdda sg13_lv_pmos w=40u l=4u ng=2 ad=9.6p as=11.6p pd=0.96u ps=41.16u
XMU8 vbe2 vbp_fe vdda vdda sg13_lv_pmos w=40u l=4u ng=2 ad=9.6p as=11.6p pd=0.96u ps=41.16u
XMU9 vbe2 vbp_fe vdda vdda sg13_lv_pmos w=40u l=4u ng=2 ad=9.6p as=11.6p pd=0.96u ps=41.16u
XMU10 vbe2 vbp_fe vdda vdda sg13_lv_pmos w=40u l=4u ng=2 ad=9.6p as=11.6p pd=0.96u ps=41.16u
XMU11 vbe2 vbp_fe vdda vdda sg13_lv_pmos w=40u l=4u ng=2 ad=9.6p as=11.6p pd=0.96u ps=41.16u

* SWITCH DRIVERS
Xbs_inv bs_b bs vdda vssa sg13g2_inv_1
Xvbe_p_nand vbe_p_high_b p1_run bs vdda vssa sg13g2_nand2_1
* rest: phase 2, and phase 1 in int_reset. The plates are driven at their rest levels
* through int_reset, so the summing node's step between phases moves the same charge
* on the input capacitors as in the conversion, and that charge no longer steps the
* first integrator's common mode when the conversion starts.
Xrest_or rest p2 p1_rst vdda vssa sg13g2_or2_1
Xvbe_n_aoi vbe_n_high_b p1_run bs_b rest vdda vssa sg13g2_a21oi_1
Xvbe_p_inv vbe_p_low vbe_n_high_b vdda vssa sg13g2_inv_1
Xvbe_n_inv vbe_n_low vbe_p_high_b vdda vssa sg13g2_inv_1
Xdvbe_aoi dvbe_rest_b p1_run bs rest vdda vssa sg13g2_a21oi_1
Xdvbe_nand dvbe_cross_b p1_run bs_b vdda vssa sg13g2_nand2_1

* VBE PLATES
* About 3 kohm at fast_hot, a 1 ns pole with 0.25 pF on Q2's node.
XSvp_high pl_vbe_p vbe_p_high_b vbe2 vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XSvp_low pl_vbe_p vbe_p_low vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSvn_high pl_vbe_n vbe_n_high_b vbe2 vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XSvn_low pl_vbe_n vbe_n_low vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* DELTA-VBE PLATES
* 1.4 kohm at fast_hot and 3.2 kohm at ss, 1.08 V, 125 C (VSG near 0.54 V with the body on
* vdda), in series with Q1's 3.6 kohm. A wider device needs fingers: a single 24 um finger
* is weaker in the model than this one.
XSdp_rest pl_dvbe_p dvbe_rest_b vbe2 vdda sg13_lv_pmos w=12u l=0.13u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u
XSdp_cross pl_dvbe_p dvbe_cross_b vbe1 vdda sg13_lv_pmos w=12u l=0.13u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u
XSdn_rest pl_dvbe_n dvbe_rest_b vbe1 vdda sg13_lv_pmos w=12u l=0.13u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u
XSdn_cross pl_dvbe_n dvbe_cross_b vbe2 vdda sg13_lv_pmos w=12u l=0.13u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u

* WIRE LOADS
Cw_pl_vbe_p pl_vbe_p vssa 20f  ; wire load estimate, run to integrator1
Cw_pl_vbe_n pl_vbe_n vssa 20f  ; wire load estimate, run to integrator1
Cw_pl_dvbe_p pl_dvbe_p vssa 30f  ; wire load estimate, run to integrator1
Cw_pl_dvbe_n pl_dvbe_n vssa 30f  ; wire load estimate, run to integrator1
Cw_vbe1 vbe1 vssa 10f  ; wire load estimate
Cw_vbe2 vbe2 vssa 15f  ; wire load estimate
Cw_vbp_fe vbp_fe vdda 20f  ; wire load estimate, gate line of eleven devices

.ends frontend
