Loop gain of the second integrator's opamp in unity-gain reset

.param vdd=1.2
.param mode=0
.param reset_drop=0.3
.option rshunt=1e12

* SUPPLY AND BIAS CURRENT
Vdda vdda 0 {vdd}
Ibias vdda ibias 5u
Rbias vdda ibias 10Meg

* STATIC PHASES
* Phase 1 held: the second integrator resets, the first integrates, the comparator's
* level shift is held at its bias.
Vhigh high_in 0 {vdd}
Vlow low_in 0 0
Rhigh high_in high_src 1k
Rlow low_in low_src 1k
Xhigh high high_src vdda 0 sg13g2_buf_2
Xlow low low_src vdda 0 sg13g2_buf_2
Vmode mode_in 0 {mode*vdd}
Rmode mode_in mode_src 1k
Xmode mode_q mode_src vdda 0 sg13g2_buf_1

* CELLS
Xbias ibias mode_q vbp_fe vbp_op vcmi vrref vdda 0 bias
Xfe pl_vbe_p pl_vbe_n pl_dvbe_p pl_dvbe_n vbe1 vbe2 low high low low vbp_fe vdda 0 frontend
Xint1 pl_vbe_p pl_vbe_n pl_dvbe_p pl_dvbe_n out1_p out1_n out1_p out1_n x1_p x1_n
+ high low low high high low high vbp_op vcmi vrref vdda 0 integrator1
Xint2 out1_p out1_n opout_p opout_n out_p out_n x_p x_n low
+ high low low high low low low low vbp_op vcmi vrref vdda 0 integrator2
Xcmp out_p out_n high q qb high vcmi vdda 0 comparator

* TIAN PROBE ON HALF P
Vi opout_p out_p dc 0 ac 0
Ii 0 out_p dc 0 ac 0
Vn opout_n out_n 0

* OPERATING POINT
* The capacitors hold these levels by charge. The inductors set them at DC and are open
* at every analysed frequency; the levels come from their own sources so that the
* fixture draws no current from the bias cell.
Vreset level 0 {vdd-reset_drop}
Vcommon common 0 {0.45*vdd}
Lop out_p level 1e15
Lon out_n level 1e15
Lxp x_p vcmi 1e15
Lxn x_n vcmi 1e15
L1op out1_p common 1e15
L1on out1_n common 1e15
L1xp x1_p vcmi 1e15
L1xn x1_n vcmi 1e15

.control
op
alter vi acmag = 1
ac dec 40 1k 1e9
let v1 = v(out_p)
let i1 = i(vi)
let gain = -v(opout_p)/v(x_p)
alter vi acmag = 0
alter ii acmag = 1
ac dec 40 1k 1e9
let v2 = v(out_p)
let i2 = i(vi)
wrdata loop.txt ac1.v1 ac1.i1 v2 i2 ac1.gain
.endc

.end
