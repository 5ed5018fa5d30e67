.subckt clockgen mod_clk int_reset p1e p1e_b p2e p2e_b p1 p1_b p2 p2_b p1e_run p1e_rst p2e_run p2e_rst p1_run p2_run p1_rst cmp_clk lat_en vdda vssa

* CLOCK INPUT
XMclk_b_n clk_b mod_clk vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u   ; one NOR input, as the kit's inv_1
XMclk_b_p clk_b mod_clk vdda vdda sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u

* NON-OVERLAP CORE
* early1 = NOR(clk_b, back2), early2 = NOR(mod_clk, back1), each sized as the kit's nor2_2
* because it fans out to two drivers and the resampling stack.
XMg1_na early1 clk_b vssa vssa sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.281p as=0.503p pd=2.24u ps=4.32u
XMg1_nb early1 back2 vssa vssa sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.281p as=0.503p pd=2.24u ps=4.32u
XMg1_pa core1 clk_b vdda vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u
XMg1_pb early1 back2 core1 vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u
XMg2_na early2 mod_clk vssa vssa sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.281p as=0.503p pd=2.24u ps=4.32u
XMg2_nb early2 back1 vssa vssa sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.281p as=0.503p pd=2.24u ps=4.32u
XMg2_pa core2 mod_clk vdda vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u
XMg2_pb early2 back1 core2 vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u

* EARLY PHASE DRIVERS
XMe1_b_n early1_b early1 vssa vssa sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.281p as=0.503p pd=2.24u ps=4.32u   ; drives the p1e inverter, as inv_2
XMe1_b_p early1_b early1 vdda vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u
XMe2_b_n early2_b early2 vssa vssa sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.281p as=0.503p pd=2.24u ps=4.32u
XMe2_b_p early2_b early2 vdda vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u
XMp1e_n p1e early1_b vssa vssa sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.562p as=0.784p pd=4.48u ps=6.56u      ; 23 um of switch gates and wire, about 100 fF, as inv_4
XMp1e_p p1e early1_b vdda vdda sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.851p as=1.187p pd=6u ps=8.84u
XMp1e_b_n p1e_b early1 vssa vssa sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.562p as=0.784p pd=4.48u ps=6.56u
XMp1e_b_p p1e_b early1 vdda vdda sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.851p as=1.187p pd=6u ps=8.84u
XMp2e_n p2e early2_b vssa vssa sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.562p as=0.784p pd=4.48u ps=6.56u
XMp2e_p p2e early2_b vdda vdda sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.851p as=1.187p pd=6u ps=8.84u
XMp2e_b_n p2e_b early2 vssa vssa sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.562p as=0.784p pd=4.48u ps=6.56u
XMp2e_b_p p2e_b early2 vdda vdda sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.851p as=1.187p pd=6u ps=8.84u
XMcmp_clk_n cmp_clk early2 vssa vssa sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.281p as=0.503p pd=2.24u ps=4.32u ; comparator's inv_2 and wire
XMcmp_clk_p cmp_clk early2 vdda vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u

* EARLY TO DELAYED
* Each delayed phase is taken from its early output, so it can only move after the
* early phase has moved. Its RC node crosses the reader's threshold slowly, and the
* delay follows that threshold over corners as well as the RC.
XRlate1 p1e slow1 vssa rppd w=0.5u l=77u            ; 40 kohm
XClate1 slow1 vssa cap_cmim w=4.2u l=4.2u           ; about 33 fF with the reader, tau 1.3 ns
XRlate2 p2e slow2 vssa rppd w=0.5u l=77u
XClate2 slow2 vssa cap_cmim w=4.2u l=4.2u
XMl1_b_n late1_b slow1 vssa vssa sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.281p as=0.503p pd=2.24u ps=4.32u   ; reads the slow node and drives p1, two NORs, as inv_2
XMl1_b_p late1_b slow1 vdda vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u
XMl2_b_n late2_b slow2 vssa vssa sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.281p as=0.503p pd=2.24u ps=4.32u
XMl2_b_p late2_b slow2 vdda vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u

* DELAYED PHASE DRIVERS
* The complements are driven from p1 and p2. The chain back starts from them, so the
* extra inversion delays the opposite early phase by as much and leaves the gaps.
XMp1_n p1 late1_b vssa vssa sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.281p as=0.503p pd=2.24u ps=4.32u    ; three inverters and wire, as inv_2
XMp1_p p1 late1_b vdda vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u
XMp1_b_n p1_b p1 vssa vssa sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.281p as=0.503p pd=2.24u ps=4.32u     ; one buffer, the chain back and wire
XMp1_b_p p1_b p1 vdda vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u
XMp2_n p2 late2_b vssa vssa sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.281p as=0.503p pd=2.24u ps=4.32u    ; three kit gates, one inverter and wire
XMp2_p p2 late2_b vdda vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u
XMp2_b_n p2_b p2 vssa vssa sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.281p as=0.503p pd=2.24u ps=4.32u
XMp2_b_p p2_b p2 vdda vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u
XMlat_en_n lat_en p1 vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u  ; four latch gates and wire, as inv_1
XMlat_en_p lat_en p1 vdda vdda sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u

* NON-OVERLAP DELAY
* The chain back to the core starts from the complement of the delayed phase, the
* last output to settle, so an early phase rises only after the opposite delayed
* pair has switched and a further RC has passed.
XRback1 p1_b hold1 vssa rppd w=0.5u l=77u           ; 40 kohm
XCback1 hold1 vssa cap_cmim w=9u l=9u               ; about 129 fF with the reader, tau 5.2 ns
XRback2 p2_b hold2 vssa rppd w=0.5u l=77u
XCback2 hold2 vssa cap_cmim w=9u l=9u
XMb1_n back1 hold1 vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u    ; one NOR input
XMb1_p back1 hold1 vdda vdda sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
XMb2_n back2 hold2 vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u
XMb2_p back2 hold2 vdda vdda sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u

* INT_RESET RESAMPLING
* int_reset moves at the rise of mod_clk, while p2e and p2 are still falling. A clocked
* inverter passes it to reset_b only while both phase families are off: its PMOS stack
* needs early1, early2, p1 and p2 low and its NMOS stack needs their complements high.
* The enables are the first node of each family to rise and the last to fall, so the
* window closes before a gated phase can move and opens only after the NOR inputs below
* have settled. The data devices sit next to reset_b, so that the stack nodes do not
* share charge with it while int_reset is steady.
XMrs_pe1 rs_p1 early1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u        ; five in series write about 10 fF well inside the dead time
XMrs_pe2 rs_p2 early2 rs_p1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMrs_p1 rs_p3 p1 rs_p2 vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMrs_p2 rs_p4 p2 rs_p3 vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMrs_pd reset_b int_reset rs_p4 vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMrs_nd reset_b int_reset rs_n4 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMrs_n2 rs_n4 p2_b rs_n3 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMrs_n1 rs_n3 p1_b rs_n2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMrs_ne2 rs_n2 early2_b rs_n1 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMrs_ne1 rs_n1 early1_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMreset_q_n reset_q reset_b vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u  ; four NOR inputs and the keeper
XMreset_q_p reset_q reset_b vdda vdda sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
XMkeep_n reset_b reset_q vssa vssa sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u      ; long and narrow, a quarter of the stack or less
XMkeep_p reset_b reset_q vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u

* GATED PHASES
* Each is a NOR of the phase's complement and the resampled int_reset. The phase input
* is high whenever reset_q or reset_b moves, so the output cannot pulse.
XMp1e_run_na p1e_run p1e_b vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u    ; two 0.5 um switch gates and wire, PMOS doubled for the series pair
XMp1e_run_nb p1e_run reset_q vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u
XMp1e_run_pb p1e_run_s reset_q vdda vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u
XMp1e_run_pa p1e_run p1e_b p1e_run_s vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u

XMp1e_rst_na p1e_rst p1e_b vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u    ; two 0.5 um switch gates and wire
XMp1e_rst_nb p1e_rst reset_b vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u
XMp1e_rst_pb p1e_rst_s reset_b vdda vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u
XMp1e_rst_pa p1e_rst p1e_b p1e_rst_s vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u

XMp2e_run_na p2e_run p2e_b vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u    ; two 0.5 um switch gates and wire
XMp2e_run_nb p2e_run reset_q vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u
XMp2e_run_pb p2e_run_s reset_q vdda vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u
XMp2e_run_pa p2e_run p2e_b p2e_run_s vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u

XMp2e_rst_na p2e_rst p2e_b vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u    ; two 0.5 um switch gates and wire
XMp2e_rst_nb p2e_rst reset_b vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u
XMp2e_rst_pb p2e_rst_s reset_b vdda vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u
XMp2e_rst_pa p2e_rst p2e_b p2e_rst_s vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u

* The delayed gated phases take late1_b and late2_b, which settle one stage before p1
* and p2, because the resampling window opens on p1 and p2 themselves.
XMp1_run_na p1_run late1_b vssa vssa sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.281p as=0.503p pd=2.24u ps=4.32u    ; four front-end gate inputs and a long wire, PMOS doubled for the series pair
XMp1_run_nb p1_run reset_q vssa vssa sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.281p as=0.503p pd=2.24u ps=4.32u
XMp1_run_pb p1_run_s reset_q vdda vdda sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.851p as=1.187p pd=6u ps=8.84u
XMp1_run_pa p1_run late1_b p1_run_s vdda sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.851p as=1.187p pd=6u ps=8.84u

XMp1_rst_na p1_rst late1_b vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u      ; one front-end gate input and a long wire, PMOS as for p1_run
XMp1_rst_nb p1_rst reset_b vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u
XMp1_rst_pb p1_rst_s reset_b vdda vdda sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.851p as=1.187p pd=6u ps=8.84u
XMp1_rst_pa p1_rst late1_b p1_rst_s vdda sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.851p as=1.187p pd=6u ps=8.84u

XMp2_run_na p2_run late2_b vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u      ; wire only in the modulator
XMp2_run_nb p2_run reset_q vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u
XMp2_run_pb p2_run_s reset_q vdda vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u
XMp2_run_pa p2_run late2_b p2_run_s vdda sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u

* WIRE LOAD ESTIMATES
Cw_p1e p1e vssa 40f          ; wire load estimate, across both integrators
Cw_p1e_b p1e_b vssa 40f      ; wire load estimate
Cw_p2e p2e vssa 40f          ; wire load estimate
Cw_p2e_b p2e_b vssa 40f      ; wire load estimate
Cw_p1 p1 vssa 30f            ; wire load estimate
Cw_p1_b p1_b vssa 30f        ; wire load estimate
Cw_p2 p2 vssa 30f            ; wire load estimate
Cw_p2_b p2_b vssa 30f        ; wire load estimate
Cw_p1e_run p1e_run vssa 20f  ; wire load estimate
Cw_p1e_rst p1e_rst vssa 20f  ; wire load estimate
Cw_p2e_run p2e_run vssa 20f  ; wire load estimate
Cw_p2e_rst p2e_rst vssa 20f  ; wire load estimate
Cw_p1_run p1_run vssa 30f    ; wire load estimate, to the front end
Cw_p2_run p2_run vssa 20f    ; wire load estimate
Cw_p1_rst p1_rst vssa 30f    ; wire load estimate, to the front end
Cw_cmp_clk cmp_clk vssa 10f  ; wire load estimate
Cw_lat_en lat_en vssa 10f    ; wire load estimate

.ends clockgen
