.subckt comparator in_p in_n clk q qb p1e vcmi vdda vssa

* LEVEL SHIFT
* The inputs fall from the reset level by up to 0.7 V, which would take the gates
* well below ground. Ca divides the step by three to keep each gate near 0 V, so the
* reset switch stays off and its junction is not forward biased.
XCs_p gate_p in_p cap_cmim w=7u l=7u               ; 75 fF, input load under 200 fF
XCs_n gate_n in_n cap_cmim w=7u l=7u
XCa_p gate_p vssa cap_cmim w=10u l=10u             ; 152 fF, gate moves by 0.32 of the input
XCa_n gate_n vssa cap_cmim w=10u l=10u
* Gate reset, two switches in series. A gate below ground turns the outer one on from its
* source side at 125 C, and the stack passes about a quarter of the single switch's current there.
* A longer switch is no cure, because the kit's NMOS has its highest threshold at 0.13 um.
XMrst_p gate_p p1e rst_p vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u   ; settles 230 fF in a few ns
XMrst2_p rst_p p1e vcmi vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMrst_n gate_n p1e rst_n vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMrst2_n rst_n p1e vcmi vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
Cb_p in_p vssa 10f                                 ; bottom plate and wire load estimate
Cb_n in_n vssa 10f                                 ; bottom plate and wire load estimate

* CLOCK
Xclk_b clk_b clk vdda vssa sg13g2_inv_2

* STRONGARM
XMtail tail clk_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                       ; 90 uA at the start of evaluation, 1 mV decided in 2 ns at slow_cold
XMin_p side_n gate_p tail vdda sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u                  ; gm/ID 10 at 45 uA a side
XMin_n side_p gate_n tail vdda sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
XMup_n out_n out_p side_n vdda sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u               ; gm/ID 12 at 15 uA in regeneration
XMup_p out_p out_n side_p vdda sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u
XMdown_n out_n out_p vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                    ; gm/ID 12 at 15 uA
XMdown_p out_p out_n vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* RESET TO GROUND
XMclr_sn side_n clk_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u   ; clears 20 fF in well under 1 ns
XMclr_sp side_p clk_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMclr_on out_n clk_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMclr_op out_p clk_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* SR LATCH
Xhold_q q out_n qb vdda vssa sg13g2_nor2_1
Xhold_qb qb out_p q vdda vssa sg13g2_nor2_1

.ends comparator
