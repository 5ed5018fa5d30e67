* Second integrator: integrates in phase 2, resets in phase 1, feedback from bs
.subckt integrator2 in_p in_n opout_p opout_n out_p out_n x_p x_n bs
+ p1e p1e_b p2e p2e_b p2e_run p2e_rst p1_b p2 vbp_op vcmi vrref vdda vssa

* OPAMP HALF P
* tail, 2 bias units; its errors are shaped by the first integrator, so it runs leaner
XMTP tail_p vbp_op vdda vdda sg13_lv_pmos w=12u l=1u ng=2 ad=3.06p as=3.06p pd=19.02u ps=19.02u
* input pair, gm/ID 18 at 5 uA, three fingers of 6.2 um: the PMOS model gives a single
* wide finger a fraction of the current per width of narrow ones
XMIAP d1_p x_p tail_p tail_p sg13_lv_pmos w=18.5u l=1u ng=3 ad=2.96p as=3.57p pd=0.96u ps=13.4u
XMIBP o1_p vcmi tail_p tail_p sg13_lv_pmos w=18.5u l=1u ng=3 ad=2.96p as=3.57p pd=0.96u ps=13.4u
* mirror load, gm/ID 12 at 5 uA
XMLAP d1_p d1_p vssa vssa sg13_lv_nmos w=2.9u l=2u ng=1 ad=0.84p as=0.84p pd=6.38u ps=6.38u
XMLBP o1_p d1_p vssa vssa sg13_lv_nmos w=2.9u l=2u ng=1 ad=0.84p as=0.84p pd=6.38u ps=6.38u
* output stage, 25 uA at the current density of the first integrator's
XMCSP opout_p o1_p vssa vssa sg13_lv_nmos w=15u l=2u ng=1 ad=4.35p as=4.35p pd=30.58u ps=30.58u
XMOP opout_p vbp_op vdda vdda sg13_lv_pmos w=30u l=1u ng=5 ad=6.12p as=6.12p pd=38.04u ps=38.04u
* Miller compensation, 0.65 pF, up from 0.5 pF because the larger level shift raises the
* reset loop's feedback factor from 0.68 to 0.84
XRZP o1_p cz_p vssa rppd w=0.5u l=9.5u
XCCP opout_p cz_p cap_cmim w=20.8u l=20.8u

* OPAMP HALF N
XMTN tail_n vbp_op vdda vdda sg13_lv_pmos w=12u l=1u ng=2 ad=3.06p as=3.06p pd=19.02u ps=19.02u
XMIAN d1_n x_n tail_n tail_n sg13_lv_pmos w=18.5u l=1u ng=3 ad=2.96p as=3.57p pd=0.96u ps=13.4u
XMIBN o1_n vcmi tail_n tail_n sg13_lv_pmos w=18.5u l=1u ng=3 ad=2.96p as=3.57p pd=0.96u ps=13.4u
XMLAN d1_n d1_n vssa vssa sg13_lv_nmos w=2.9u l=2u ng=1 ad=0.84p as=0.84p pd=6.38u ps=6.38u
XMLBN o1_n d1_n vssa vssa sg13_lv_nmos w=2.9u l=2u ng=1 ad=0.84p as=0.84p pd=6.38u ps=6.38u
XMCSN opout_n o1_n vssa vssa sg13_lv_nmos w=15u l=2u ng=1 ad=4.35p as=4.35p pd=30.58u ps=30.58u
XMON opout_n vbp_op vdda vdda sg13_lv_pmos w=30u l=1u ng=5 ad=6.12p as=6.12p pd=38.04u ps=38.04u
XRZN o1_n cz_n vssa rppd w=0.5u l=9.5u
XCCN opout_n cz_n cap_cmim w=20.8u l=20.8u

* INPUT FROM THE FIRST INTEGRATOR
* 0.5 pF against 1 pF integrating gives a2 = 0.5; no switch, the first integrator's reset moves it
XCSP1 x_p in_p cap_cmim w=12.88u l=12.88u
XCSP2 x_p in_p cap_cmim w=12.88u l=12.88u
XCSN1 x_n in_n cap_cmim w=12.88u l=12.88u
XCSN2 x_n in_n cap_cmim w=12.88u l=12.88u

* FEEDBACK FROM BS
* 30 fF switched over vdda against 1 pF: a step of 0.07 V differential, so that b2 / (a1 a2)
* stays near 1.2 with the first integrator's 5 pF. The plates move in int_reset too, where bs
* toggles, so the second integrator's common mode (and vcmi's load) does not step when the
* conversion starts.
XCFP x_p fb_p cap_cmim w=4.45u l=4.45u
XCFN x_n fb_n cap_cmim w=4.45u l=4.45u
XFBP fb_p p2 bs vdda vssa sg13g2_and2_1
XBSB bs_b bs vdda vssa sg13g2_inv_1
XFBN fb_n p2 bs_b vdda vssa sg13g2_and2_1

* INTEGRATING CAPACITORS
XCIP1 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP2 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP3 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP4 b_p out_p cap_cmim w=12.88u l=12.88u
XCIN1 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN2 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN3 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN4 b_n out_n cap_cmim w=12.88u l=12.88u
* T switch, middle node held at vcmi in reset, as in the first integrator. Two 2 um devices
* in series join the plate as fast as the single 1 um switch they replace; the 0.5 um
* holder only charges the middle node's junctions.
XMSAP x_p p2e sbm_p vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMSBP sbm_p p2e b_p vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMSHP sbm_p p1e vcmi vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMSAN x_n p2e sbm_n vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMSBN sbm_n p2e b_n vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMSHN sbm_n p1e vcmi vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* LEVEL SHIFT FOR THE RESET
* CLS (4 x 0.75 pF) is precharged between vrref and vcmi. CLB (0.5 pF) is shorted in phase 2
* and joins CLS in reset. The first integrator's fall lifts the reset level through the input
* capacitors by C1' / (CLS + CLB) of its step, and CLB's share of the shift takes back that
* lift on average, so the level sits near vrref and neither reference takes net charge.
XCLP1 lsl_p lsh_p cap_cmim w=22.3u l=22.3u
XCLP2 lsl_p lsh_p cap_cmim w=22.3u l=22.3u
XCLP3 lsl_p lsh_p cap_cmim w=22.3u l=22.3u
XCLP4 lsl_p lsh_p cap_cmim w=22.3u l=22.3u
XCBP lsl_p lsb_p cap_cmim w=18.2u l=18.2u
XCLN1 lsl_n lsh_n cap_cmim w=22.3u l=22.3u
XCLN2 lsl_n lsh_n cap_cmim w=22.3u l=22.3u
XCLN3 lsl_n lsh_n cap_cmim w=22.3u l=22.3u
XCLN4 lsl_n lsh_n cap_cmim w=22.3u l=22.3u
XCBN lsl_n lsb_n cap_cmim w=18.2u l=18.2u
* Reset switches. The output switch is three 6 um fingers, because at a reset level 0.45 V
* below a 1.08 V supply a slow cold PMOS has only 30 mV of overdrive, and one finger put a
* 6 kohm pole in the reset loop and cost 9 degrees of phase margin.
XMRHP lsh_p p1e_b out_p vdda sg13_lv_pmos w=18u l=0.13u ng=3 ad=4.62p as=4.62p pd=7.54u ps=7.54u
XMRLP lsl_p p1e x_p vssa sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMRBP lsb_p p1e_b lsh_p vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u  ; joins CLB, kept at 1.5 um because 6 um cost 0.4 degrees of margin
XMRHN lsh_n p1e_b out_n vdda sg13_lv_pmos w=18u l=0.13u ng=3 ad=4.62p as=4.62p pd=7.54u ps=7.54u
XMRLN lsl_n p1e x_n vssa sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMRBN lsb_n p1e_b lsh_n vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u  ; joins CLB, kept at 1.5 um because 6 um cost 0.4 degrees of margin
* precharge in phase 2. The low plate goes to vcmi and not to ground, because an off switch to
* ground on the summing node leaks 20 nA at fast_hot.
XMQHP lsh_p p2e_b vrref vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMQLP lsl_p p2e vcmi vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMQBP lsb_p p2e lsl_p vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; shorts CLB, a few ns for 0.5 pF
XMQHN lsh_n p2e_b vrref vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMQLN lsl_n p2e vcmi vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMQBN lsb_n p2e lsl_n vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; shorts CLB, a few ns for 0.5 pF

* COMMON-MODE FEEDBACK
XCAA cma out_p cap_cmim w=12.88u l=12.88u
XCAB cmb out_n cap_cmim w=12.88u l=12.88u
XCAC cmc out_p cap_cmim w=12.88u l=12.88u
XCAD cmd out_n cap_cmim w=12.88u l=12.88u
* 80 fF injection, down from 140 fF because the reset level no longer rides up to 0.25 V above
* vrref. It keeps the floating plate above the summing node at slow_cold and the outputs
* above 0.25 V at fast_hot.
XCCAP cma inj cap_cmim w=7.3u l=7.3u
XCCDN cmd inj cap_cmim w=7.3u l=7.3u
XINJ inj p1_b vdda vssa sg13g2_buf_1
XMGA cma p1e vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMGB cmb p1e vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMGC cmc p1e vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMGD cmd p1e vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMJA cma p2e x_p vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMJB cmb p2e_run x_p vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMJC cmc p2e_run x_n vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMJD cmd p2e x_n vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMKB cmb p2e_rst x_n vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMKC cmc p2e_rst x_p vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* WIRE LOADS
* wire load estimate
Cwxp x_p vssa 15f
Cwxn x_n vssa 15f
Cwop out_p vssa 30f
Cwon out_n vssa 30f
Cwbp b_p vssa 6f
Cwbn b_n vssa 6f
Cwlp lsl_p vssa 8f
Cwln lsl_n vssa 8f
Cwsp lsb_p vssa 4f
Cwsn lsb_n vssa 4f
.ends integrator2
