Loop gain of the first integrator's opamp in unity-gain reset, the integrator alone

.param vdd=1.2
.param mode=0
.param vcm=0.2
.option rshunt=1e12

* SUPPLY
Vdda vdda 0 {vdd}

* BIAS FIXTURE
* One opamp bias unit as in the bias cell: a diode-connected 6/1 PMOS carrying 5 uA, or
* 2.5 uA in high-resolution mode, with its decoupling capacitor.
Ibias vbp_op 0 {5u/(1 + mode)}
XMOD vbp_op vbp_op vdda vdda sg13_lv_pmos w=6u l=1u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
XCO vbp_op vdda cap_cmim w=36.5u l=36.5u

* REFERENCES
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcmi 1k
XCcm vcmi 0 cap_cmim w=57.6u l=57.6u
Vref vref_src 0 {vdd - 0.3}
Rref vref_src vrref 1k
XCref vrref vdda cap_cmim w=57.6u l=57.6u

* STATIC PHASES
* Phase 2 held: the integrator resets and the plates rest at a VBE level.
Vhigh high_in 0 {vdd}
Vlow low_in 0 0
Rhigh high_in high_src 1k
Rlow low_in low_src 1k
Xhigh high high_src vdda 0 sg13g2_buf_2
Xlow low low_src vdda 0 sg13g2_buf_2
Vplate plate_src 0 0.7
Rvp plate_src pl_vbe_p 1k
Rvn plate_src pl_vbe_n 1k
Rdp plate_src pl_dvbe_p 1k
Rdn plate_src pl_dvbe_n 1k

* INTEGRATOR
Xint1 pl_vbe_p pl_vbe_n pl_dvbe_p pl_dvbe_n opout_p opout_n out_p out_n x_p x_n
+ low high high low low low low vbp_op vcmi vrref vdda 0 integrator1

* LOADS
* the second integrator's input capacitors, 0.5 pF to its held summing node
XCload_p out_p vcmi cap_cmim w=18.2u l=18.2u
XCload_n out_n vcmi cap_cmim w=18.2u l=18.2u

* TIAN PROBE ON HALF P
Vi opout_p out_p dc 0 ac 0
Ii 0 out_p dc 0 ac 0
Vn opout_n out_n 0

* OPERATING POINT
* The capacitors hold these levels by charge. The inductors set them at DC and are open at
* every analysed frequency.
Vfix level 0 {vdd - 0.3}
Lop out_p level 1e15
Lon out_n level 1e15
Lxp x_p vcmi 1e15
Lxn x_n vcmi 1e15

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
