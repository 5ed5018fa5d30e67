Loop gain of the first integrator's opamp in phase 1, with the front end on its plates

.param vdd=1.2
.param mode=0
.param bs=0
.param level1=0.35
.option rshunt=1e12

* SUPPLY AND BIAS CURRENT
Vdda vdda 0 {vdd}
Ibias vdda ibias 5u
Rbias vdda ibias 10Meg

* STATIC PHASES
* Phase 1 held: the first integrator integrates with the front end's plates in their phase-1
* state for the bit bs, the second integrator resets, the latch holds.
Vhigh high_in 0 {vdd}
Vlow low_in 0 0
Rhigh high_in high_src 1k
Rlow low_in low_src 1k
Xhigh high high_src vdda 0 sg13g2_buf_2
Xlow low low_src vdda 0 sg13g2_buf_2
Vmode mode_in 0 {mode*vdd}
Rmode mode_in mode_src 1k
Xmode mode_q mode_src vdda 0 sg13g2_buf_1
Vbit bit_in 0 {bs*vdd}
Rbit bit_in bit_src 1k
Xbit bs bit_src vdda 0 sg13g2_buf_1

* CELLS
Xbias ibias mode_q vbp_fe vbp_op vcmi vrref vdda 0 bias
Xfe pl_vbe_p pl_vbe_n pl_dvbe_p pl_dvbe_n vbe1 vbe2 bs high low low vbp_fe vdda 0 frontend
Xint1 pl_vbe_p pl_vbe_n pl_dvbe_p pl_dvbe_n opout_p opout_n out_p out_n x_p x_n
+ high low low high high low high vbp_op vcmi vrref vdda 0 integrator1
Xint2 out_p out_n opout2_p opout2_n opout2_p opout2_n x2_p x2_n bs
+ high low low high low low low low vbp_op vcmi vrref vdda 0 integrator2
Xcmp opout2_p opout2_n high q qb high vcmi vdda 0 comparator
* The latch holds onto its own node, so that the bit stays the bench's.
Xlatch q low bs_held vdda 0 latch
Cw_bs bs 0 30f

* TIAN PROBE ON HALF P
Vi opout_p out_p dc 0 ac 0
Ii 0 out_p dc 0 ac 0
Vn opout_n out_n 0

* OPERATING POINT
* The integrating, level-shift and input capacitors hold these levels by charge. The
* inductors set them at DC and are open at every analysed frequency. The second
* integrator's reset level comes from its own source at the value of vrref.
Vcommon common 0 {level1*vdd}
Vfix level2 0 {vdd-0.35}
Lop out_p common 1e15
Lon out_n common 1e15
Lxp x_p vcmi 1e15
Lxn x_n vcmi 1e15
L2op opout2_p level2 1e15
L2on opout2_n level2 1e15
L2xp x2_p vcmi 1e15
L2xn x2_n vcmi 1e15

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
