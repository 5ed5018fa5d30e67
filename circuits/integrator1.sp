* First integrator: pseudodifferential, unity-gain reset through a level-shift capacitor
.subckt integrator1 pl_vbe_p pl_vbe_n pl_dvbe_p pl_dvbe_n opout_p opout_n out_p out_n x_p x_n
+ p1e p1e_b p2e p2e_b p1e_run p1e_rst p2_b vbp_op vcmi vrref vdda vssa

* OPAMP HALF P
* tail, 3 bias units of 5 uA (2.5 uA in high-resolution mode)
XMTP tail_p vbp_op vdda vdda sg13_lv_pmos w=18u l=1u ng=3 ad=4.08p as=4.08p pd=25.36u ps=25.36u
* input pair, gm/ID 18 at 7.5 uA, L = 1.5 um for the gain at ff, 1.08 V, 125 C and low 1/f
* noise. Four 7 um fingers, as drawn: the PMOS model gives a single 28 um finger a fraction
* of the current per width of narrow ones.
XMIAP d1_p x_p tail_p tail_p sg13_lv_pmos w=28u l=1.5u ng=4 ad=6.72p as=7.42p pd=1.92u ps=16.1u
XMIBP o1_p vcmi tail_p tail_p sg13_lv_pmos w=28u l=1.5u ng=4 ad=6.72p as=7.42p pd=1.92u ps=16.1u
* mirror load at 7.5 uA, L = 3 um for output resistance at 125 C, two fingers as drawn
XMLAP d1_p d1_p vssa vssa sg13_lv_nmos w=6.45u l=3u ng=2 ad=1.55p as=1.87p pd=0.96u ps=7.32u
XMLBP o1_p d1_p vssa vssa sg13_lv_nmos w=6.45u l=3u ng=2 ad=1.55p as=1.87p pd=0.96u ps=7.32u
* output stage, gm/ID 12 at 40 uA (gm2 near 0.48 mS) puts the second pole above the loop crossover, L = 2 um for gain at fast_hot.
* A longer or wider NMOS raised the gain but slowed the phase-1 settling with its gate
* capacitance, so the current source (eight units' W/L) is made 3 um long instead.
XMCSP opout_p o1_p vssa vssa sg13_lv_nmos w=24u l=2u ng=4 ad=5.76p as=6.48p pd=1.92u ps=13.9u
XMOP opout_p vbp_op vdda vdda sg13_lv_pmos w=144u l=3u ng=8 ad=27.54p as=27.54p pd=165.06u ps=165.06u
* Miller compensation, 1 pF for 21 MHz unity gain. The nulling resistor (about 14 kohm) puts
* the zero below the second pole, for the phase margin of the phase-1 loop with the front end
* on the plates; 3 kohm left it ringing at fast_hot. The phase-1 shares pull the length
* both ways (24 um left 1.1e-4 of a delta-VBE step at fast_hot, 27 um 1.2e-4 at slow_cold),
* and with the common-mode capacitors at 0.62 pF 26.5 um keeps every share below 9.3e-5.
XRZP o1_p cz_p vssa rppd w=0.5u l=26.5u
XCCP opout_p cz_p cap_cmim w=25.8u l=25.8u

* OPAMP HALF N
XMTN tail_n vbp_op vdda vdda sg13_lv_pmos w=18u l=1u ng=3 ad=4.08p as=4.08p pd=25.36u ps=25.36u
XMIAN d1_n x_n tail_n tail_n sg13_lv_pmos w=28u l=1.5u ng=4 ad=6.72p as=7.42p pd=1.92u ps=16.1u
XMIBN o1_n vcmi tail_n tail_n sg13_lv_pmos w=28u l=1.5u ng=4 ad=6.72p as=7.42p pd=1.92u ps=16.1u
XMLAN d1_n d1_n vssa vssa sg13_lv_nmos w=6.45u l=3u ng=2 ad=1.55p as=1.87p pd=0.96u ps=7.32u
XMLBN o1_n d1_n vssa vssa sg13_lv_nmos w=6.45u l=3u ng=2 ad=1.55p as=1.87p pd=0.96u ps=7.32u
XMCSN opout_n o1_n vssa vssa sg13_lv_nmos w=24u l=2u ng=4 ad=5.76p as=6.48p pd=1.92u ps=13.9u
XMON opout_n vbp_op vdda vdda sg13_lv_pmos w=144u l=3u ng=8 ad=27.54p as=27.54p pd=165.06u ps=165.06u
XRZN o1_n cz_n vssa rppd w=0.5u l=26.5u
XCCN opout_n cz_n cap_cmim w=25.8u l=25.8u

* SAMPLING CAPACITORS
* unit 0.25 pF; the top plate faces the summing node. The VBE capacitor is 1.03 units, so
* alpha = 6.8, the best of the three corners' best values (6.68 to 6.93) with p = 10.
XCVP x_p pl_vbe_p cap_cmim w=13.07u l=13.07u
XCVN x_n pl_vbe_n cap_cmim w=13.07u l=13.07u
XCDP1 x_p pl_dvbe_p cap_cmim w=12.88u l=12.88u
XCDP2 x_p pl_dvbe_p cap_cmim w=12.88u l=12.88u
XCDP3 x_p pl_dvbe_p cap_cmim w=12.88u l=12.88u
XCDP4 x_p pl_dvbe_p cap_cmim w=12.88u l=12.88u
XCDP5 x_p pl_dvbe_p cap_cmim w=12.88u l=12.88u
XCDP6 x_p pl_dvbe_p cap_cmim w=12.88u l=12.88u
XCDP7 x_p pl_dvbe_p cap_cmim w=12.88u l=12.88u
XCDN1 x_n pl_dvbe_n cap_cmim w=12.88u l=12.88u
XCDN2 x_n pl_dvbe_n cap_cmim w=12.88u l=12.88u
XCDN3 x_n pl_dvbe_n cap_cmim w=12.88u l=12.88u
XCDN4 x_n pl_dvbe_n cap_cmim w=12.88u l=12.88u
XCDN5 x_n pl_dvbe_n cap_cmim w=12.88u l=12.88u
XCDN6 x_n pl_dvbe_n cap_cmim w=12.88u l=12.88u
XCDN7 x_n pl_dvbe_n cap_cmim w=12.88u l=12.88u

* INTEGRATING CAPACITORS
* 20 units, 5 pF. The loss of a hold is (C_X / C2) / A of the state a cycle, so the larger
* C2 halves it and halves the swing, which keeps the lower half clear of the output stage's
* knee near 0.35 V, where its gain falls.
XCIP1 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP2 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP3 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP4 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP5 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP6 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP7 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP8 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP9 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP10 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP11 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP12 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP13 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP14 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP15 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP16 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP17 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP18 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP19 b_p out_p cap_cmim w=12.88u l=12.88u
XCIP20 b_p out_p cap_cmim w=12.88u l=12.88u
XCIN1 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN2 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN3 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN4 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN5 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN6 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN7 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN8 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN9 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN10 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN11 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN12 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN13 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN14 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN15 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN16 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN17 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN18 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN19 b_n out_n cap_cmim w=12.88u l=12.88u
XCIN20 b_n out_n cap_cmim w=12.88u l=12.88u
* SB joins the floating plate in phase 1 as a T switch. Its middle node is held at vcmi
* in reset, because the summing node dips 0.3 V below ground when the level-shift
* capacitor is joined, and a single open switch then conducted charge off C2.
* Two 2 um devices in series join the plate as fast as the single 1 um switch (6 ns with
* 5 pF); the 0.5 um holder only charges the middle node's junctions.
XMSAP x_p p1e sbm_p vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMSBP sbm_p p1e b_p vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMSHP sbm_p p2e vcmi vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMSAN x_n p1e sbm_n vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMSBN sbm_n p1e b_n vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMSHN sbm_n p2e vcmi vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* LEVEL SHIFT FOR THE RESET
* 3 pF keeps the reset level within 70 mV when the front-end plates return in phase 2
XCLP1 lsl_p lsh_p cap_cmim w=22.3u l=22.3u
XCLP2 lsl_p lsh_p cap_cmim w=22.3u l=22.3u
XCLP3 lsl_p lsh_p cap_cmim w=22.3u l=22.3u
XCLP4 lsl_p lsh_p cap_cmim w=22.3u l=22.3u
XCLN1 lsl_n lsh_n cap_cmim w=22.3u l=22.3u
XCLN2 lsl_n lsh_n cap_cmim w=22.3u l=22.3u
XCLN3 lsl_n lsh_n cap_cmim w=22.3u l=22.3u
XCLN4 lsl_n lsh_n cap_cmim w=22.3u l=22.3u
* reset: lsh to the output near vdda (PMOS), lsl to the summing node near vcmi (NMOS)
XMRHP lsh_p p2e_b out_p vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMRLP lsl_p p2e x_p vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMRHN lsh_n p2e_b out_n vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMRLN lsl_n p2e x_n vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* precharge in phase 1 between vrref and vcmi
XMQHP lsh_p p1e_b vrref vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMQLP lsl_p p1e vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMQHN lsh_n p1e_b vrref vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMQLN lsl_n p1e vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* COMMON-MODE FEEDBACK
* nodes cma, cmb, cmc, cmd carry 0.62 pF from out_p, out_n, out_p, out_n, two 14.4 um units
* each. With 0.5 pF the common mode took 35 cycles to settle at fast_hot (a decay of 0.89 a
* cycle) once the opamp and the second integrator's reset switch had changed; 0.62 pF gives
* about 29, and more loads the summing node enough to cost the phase-1 settling at ff, 1.08 V.
XCAA1 cma out_p cap_cmim w=14.4u l=14.4u
XCAA2 cma out_p cap_cmim w=14.4u l=14.4u
XCAB1 cmb out_n cap_cmim w=14.4u l=14.4u
XCAB2 cmb out_n cap_cmim w=14.4u l=14.4u
XCAC1 cmc out_p cap_cmim w=14.4u l=14.4u
XCAC2 cmc out_p cap_cmim w=14.4u l=14.4u
XCAD1 cmd out_n cap_cmim w=14.4u l=14.4u
XCAD2 cmd out_n cap_cmim w=14.4u l=14.4u
* injection of CC (vdda - vcmi), 0.75 pF on each side, in the same ratio to CA as before, sets
* the integrating level near 0.42 vdda. A larger ratio lowers the level for plate margin, but
* it gave only 0.075 V at slow_cold and the common mode 33 cycles to settle at fast_hot.
XCCAP1 cma inj cap_cmim w=15.76u l=15.76u
XCCAP2 cma inj cap_cmim w=15.76u l=15.76u
XCCDN1 cmd inj cap_cmim w=15.76u l=15.76u
XCCDN2 cmd inj cap_cmim w=15.76u l=15.76u
* injection plate rises as phase 2 ends and falls only once the nodes are grounded
XINJ inj p2_b vdda vssa sg13g2_buf_2
* grounded in phase 2
XMGA cma p2e vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMGB cmb p2e vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMGC cmc p2e vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMGD cmd p2e vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* running: both outputs on each summing node, so only the common mode is fed back
XMJA cma p1e x_p vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMJB cmb p1e_run x_p vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMJC cmc p1e_run x_n vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMJD cmd p1e x_n vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* int_reset: each half sees its own output, so the differential state decays
XMKB cmb p1e_rst x_n vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMKC cmc p1e_rst x_p vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* OUTPUT
* the modulator joins opout to out; benches probe the loop between them

.ends integrator1
