clockgen: phases, gaps, edges and gated-phase glitches at 2 MHz

.param vdd=1.2
.param period=500n
.param start=1.2u

* SUPPLIES
* The clock generator has its own source so that supply_ua is its current alone,
* the charge of its loads included. The logic buffers and the load gates sit on vlogic.
Vdda vdda 0 pwl(0 0 1u {vdd})
Vlogic vlogic 0 pwl(0 0 1u {vdd})

* CLOCK AND INT_RESET FROM THE LOGIC
* int_reset is high at start-up, falls at the third rise of mod_clk, rises at the
* sixth and falls at the eighth.
Vclk clk_src 0 pulse(0 {vdd} {start} 0.3n 0.3n {period/2-0.3n} {period})
* The buffer inputs carry 20 fF as in the conversion. With a bare gate behind
* 1 kohm, slow_cold stopped on a time step too small at clk_in.
Rclk clk_src clk_in 1k
Cclk clk_in 0 20f
Xclk_buf mod_clk clk_in vlogic 0 sg13g2_buf_2
Vrst rst_src 0 pwl(0 0 0.5u 0 1u {vdd}
+ {start+2*period} {vdd} {start+2*period+0.3n} 0
+ {start+5*period} 0 {start+5*period+0.3n} {vdd}
+ {start+7*period} {vdd} {start+7*period+0.3n} 0)
Rrst rst_src rst_in 1k
Crst rst_in 0 20f
Xrst_buf int_reset rst_in vlogic 0 sg13g2_buf_2

* DEVICE UNDER TEST
Xdut mod_clk int_reset p1e p1e_b p2e p2e_b p1 p1_b p2 p2_b p1e_run p1e_rst p2e_run p2e_rst
+ p1_run p2_run p1_rst cmp_clk lat_en vdda 0 clockgen

* SWITCH GATE LOADS
* Every gate that the modulator hangs on a clock generator output, with the width it has
* in the integrators and the comparator. Drains and sources are tied off, so only the gate
* and its overlap load the phase.

XMl_p1e_1 0 p1e 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMl_p1e_2 0 p1e 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMl_p1e_3 0 p1e 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMl_p1e_4 0 p1e 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMl_p1e_5 0 p1e 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMl_p1e_6 0 p1e 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMl_p1e_7 0 p1e 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p1e_8 0 p1e 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p1e_9 0 p1e 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p1e_10 0 p1e 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p1e_11 0 p1e 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMl_p1e_12 0 p1e 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMl_p1e_13 0 p1e 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p1e_14 0 p1e 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p1e_15 0 p1e 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p1e_16 0 p1e 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p1e_17 0 p1e 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p1e_18 0 p1e 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

XMl_p1e_b_1 vlogic p1e_b vlogic vlogic sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMl_p1e_b_2 vlogic p1e_b vlogic vlogic sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMl_p1e_b_3 vlogic p1e_b vlogic vlogic sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
XMl_p1e_b_4 vlogic p1e_b vlogic vlogic sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMl_p1e_b_5 vlogic p1e_b vlogic vlogic sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
XMl_p1e_b_6 vlogic p1e_b vlogic vlogic sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u

XMl_p2e_1 0 p2e 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p2e_2 0 p2e 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p2e_3 0 p2e 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMl_p2e_4 0 p2e 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMl_p2e_5 0 p2e 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p2e_6 0 p2e 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p2e_7 0 p2e 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p2e_8 0 p2e 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p2e_9 0 p2e 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMl_p2e_10 0 p2e 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMl_p2e_11 0 p2e 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMl_p2e_12 0 p2e 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMl_p2e_13 0 p2e 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMl_p2e_14 0 p2e 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMl_p2e_15 0 p2e 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XMl_p2e_16 0 p2e 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMl_p2e_17 0 p2e 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p2e_18 0 p2e 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

XMl_p2e_b_1 vlogic p2e_b vlogic vlogic sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMl_p2e_b_2 vlogic p2e_b vlogic vlogic sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMl_p2e_b_3 vlogic p2e_b vlogic vlogic sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMl_p2e_b_4 vlogic p2e_b vlogic vlogic sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u

XMl_p1e_run_1 0 p1e_run 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p1e_run_2 0 p1e_run 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

XMl_p1e_rst_1 0 p1e_rst 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p1e_rst_2 0 p1e_rst 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

XMl_p2e_run_1 0 p2e_run 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p2e_run_2 0 p2e_run 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

XMl_p2e_rst_1 0 p2e_rst 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMl_p2e_rst_2 0 p2e_rst 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* DELAYED PHASE LOADS
* p1 has no load but its wire. p1_b and p2_b drive the integrators' injection buffers,
* and p2 the front end's rest gate, with p1_rst, and the second integrator's feedback gates.
Xg_p1_b inj2 p1_b vlogic 0 sg13g2_buf_1
XC_inj2 inj2 0 cap_cmim w=10.3u l=10.3u
Xg_p2_b inj1 p2_b vlogic 0 sg13g2_buf_2
XC_inj1 inj1 0 cap_cmim w=28.2u l=28.2u
Xg_rest n_rest p2 p1_rst vlogic 0 sg13g2_or2_1
Xg_p2_fbp n_p2_fbp p2 vlogic vlogic 0 sg13g2_and2_1
Xg_p2_fbn n_p2_fbn p2 0 vlogic 0 sg13g2_and2_1

* p1_run steers the front end's plate drivers. p2_run has no load but its wire.
Xg_p1_run_a n_p1_run_a p1_run vlogic vlogic 0 sg13g2_nand2_1
Xg_p1_run_b n_p1_run_b p1_run 0 vlogic vlogic 0 sg13g2_a21oi_1
Xg_p1_run_c n_p1_run_c p1_run vlogic vlogic vlogic 0 sg13g2_a21oi_1
Xg_p1_run_d n_p1_run_d p1_run 0 vlogic 0 sg13g2_nand2_1

* COMPARATOR CLOCK AND LATCH ENABLE
Xg_cmp_clk n_cmp_clk cmp_clk vlogic 0 sg13g2_inv_2
XMg_lat_en_inv_n n_lat_en lat_en 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMg_lat_en_inv_p n_lat_en lat_en vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMg_lat_en_pass 0 lat_en 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMg_lat_en_keep vlogic lat_en vlogic vlogic sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

.options method=gear reltol=1e-4
* The largest step is the one the conversion uses, so time_points compares with it.
.tran 0.1n 5.5u 0 5n
.save v(mod_clk) v(int_reset) v(vdda) i(Vdda) v(p1e) v(p1e_b) v(p2e) v(p2e_b) v(p1) v(p1_b)
+ v(p2) v(p2_b) v(p1e_run) v(p1e_rst) v(p2e_run) v(p2e_rst) v(p1_run) v(p2_run) v(p1_rst) v(cmp_clk) v(lat_en)

.control
run

* COST
* Time points per modulator cycle over the six cycles that are measured below.
let span = (time ge 2.2u) * (time lt 5.2u)
let time_points = mean(span) * length(span) / 6
echo "time_points = $&time_points"

let supply = v(vdda)[length(v(vdda)) - 1]
let low = 0.1 * supply
let high = 0.9 * supply
let half = 0.5 * supply
let period = 500n
let first = 2.2u
let cycles = 6

* GAPS
* A phase is off once its gate has fallen below 10 % and its complement has risen
* above 90 %, and on as soon as either one crosses. Cycle k starts at a rise of mod_clk.
let gap = 1
let early = 1
let k = 0
while k < cycles
  let t0 = first + k * period - 50n
  let t1 = first + k * period + period / 2 - 50n
  meas tran p2e_off when v(p2e)=$&low fall=1 td=$&t0
  meas tran p2e_b_off when v(p2e_b)=$&high rise=1 td=$&t0
  meas tran p2_off when v(p2)=$&low fall=1 td=$&t0
  meas tran p2_b_off when v(p2_b)=$&high rise=1 td=$&t0
  meas tran p1e_on when v(p1e)=$&low rise=1 td=$&t0
  meas tran p1e_b_on when v(p1e_b)=$&high fall=1 td=$&t0
  meas tran p1e_off when v(p1e)=$&low fall=1 td=$&t1
  meas tran p1e_b_off when v(p1e_b)=$&high rise=1 td=$&t1
  meas tran p1_off when v(p1)=$&low fall=1 td=$&t1
  meas tran p1_b_off when v(p1_b)=$&high rise=1 td=$&t1
  meas tran p2e_on when v(p2e)=$&low rise=1 td=$&t1
  meas tran p2e_b_on when v(p2e_b)=$&high fall=1 td=$&t1
  let on1 = min(p1e_on, p1e_b_on)
  let on2 = min(p2e_on, p2e_b_on)
  let gaps = vector(4)
  let gaps[0] = on1 - max(p2e_off, p2e_b_off)
  let gaps[1] = on1 - max(p2_off, p2_b_off)
  let gaps[2] = on2 - max(p1e_off, p1e_b_off)
  let gaps[3] = on2 - max(p1_off, p1_b_off)
  let gap = min(gap, vecmin(gaps))
  let early = min(early, min(gaps[0], gaps[2]))
  let k = k + 1
end
let gap_ns = gap * 1e9
echo "gap_ns = $&gap_ns"
let early_gap_ns = early * 1e9
echo "early_gap_ns = $&early_gap_ns"

* DELAY OF THE DELAYED PHASES
let t0 = first - 50n
let t1 = first + period / 2 - 50n
meas tran d1r trig v(p1e) val=$&half rise=1 td=$&t0 targ v(p1) val=$&half rise=1 td=$&t0
meas tran d1f trig v(p1e) val=$&half fall=1 td=$&t1 targ v(p1) val=$&half fall=1 td=$&t1
meas tran d2r trig v(p2e) val=$&half rise=1 td=$&t1 targ v(p2) val=$&half rise=1 td=$&t1
meas tran d2f trig v(p2e) val=$&half fall=1 td=$&t0 targ v(p2) val=$&half fall=1 td=$&t0
foreach name d1r d1f d2r d2f
  let delay_ns = $name * 1e9
  echo "delay_ns = $&delay_ns"
end

* COMPLEMENT SKEW
meas tran s1r trig v(p1e) val=$&half rise=1 td=$&t0 targ v(p1e_b) val=$&half fall=1 td=$&t0
meas tran s1f trig v(p1e) val=$&half fall=1 td=$&t1 targ v(p1e_b) val=$&half rise=1 td=$&t1
meas tran s2r trig v(p2e) val=$&half rise=1 td=$&t1 targ v(p2e_b) val=$&half fall=1 td=$&t1
meas tran s2f trig v(p2e) val=$&half fall=1 td=$&t0 targ v(p2e_b) val=$&half rise=1 td=$&t0
let skew = max(max(abs(s1r), abs(s1f)), max(abs(s2r), abs(s2f)))
let skew_ns = skew * 1e9
echo "skew_ns = $&skew_ns"

* EDGES
* Gated phases are taken in a cycle where int_reset lets them through.
let edge = 0
foreach node p1e p1e_b p2e p2e_b p1 p1_b p2 p2_b cmp_clk lat_en p1e_run p2e_run p1_run p2_run
  meas tran er trig v($node) val=$&low rise=1 td=$&t0 targ v($node) val=$&high rise=1 td=$&t0
  meas tran ef trig v($node) val=$&high fall=1 td=$&t0 targ v($node) val=$&low fall=1 td=$&t0
  let edge = max(edge, max(er, ef))
end
let t3 = first + 3 * period - 50n
foreach node p1e_rst p2e_rst p1_rst
  meas tran er trig v($node) val=$&low rise=1 td=$&t3 targ v($node) val=$&high rise=1 td=$&t3
  meas tran ef trig v($node) val=$&high fall=1 td=$&t3 targ v($node) val=$&low fall=1 td=$&t3
  let edge = max(edge, max(er, ef))
end
let edge_ns = edge * 1e9
echo "edge_ns = $&edge_ns"

* SUPPLY CURRENT
let t4 = first + 4 * period
meas tran iavg avg i(Vdda) from=$&first to=$&t4
let supply_ua = -iavg * 1e6
echo "supply_ua = $&supply_ua"

* GLITCHES ON THE GATED PHASES
* Pulses above 10 % of the supply and notches below 90 % are counted on the raw
* points. Those that hold a 20 ns window on a 0.1 ns grid are phases, and the rest
* are glitches. The span starts and ends in the middle of phase 2 and holds three
* edges of int_reset.
let begin = 2.075u
let finish = 5.075u
let inside = (time ge begin) * (time le finish)
let pulses = 0
foreach node p1e_run p1e_rst p2e_run p2e_rst p1_run p2_run p1_rst
  let above = (v($node) gt low) * inside
  let below = (v($node) lt high) * inside
  let n = length(inside)
  let pulses = pulses + mean((above[1, n - 1] - above[0, n - 2]) gt 0.5) * (n - 1)
  let pulses = pulses + mean((below[1, n - 1] - below[0, n - 2]) gt 0.5) * (n - 1)
end
set raw = $curplot
linearize v(p1e_run) v(p1e_rst) v(p2e_run) v(p2e_rst) v(p1_run) v(p2_run) v(p1_rst)
let window = 200
let least = 20n * 0.999
let inside = (time ge {$raw}.begin) * (time le {$raw}.finish)
let n = length(inside)
let phases = 0
foreach node p1e_run p1e_rst p2e_run p2e_rst p1_run p2_run p1_rst
  foreach sense 1 0
    if $sense = 1
      let on = (v($node) gt {$raw}.low) * inside
    else
      let on = (v($node) lt {$raw}.high) * inside
    end
    let total = integ(on)
    let long = (total[window, n - 1] - total[0, n - 1 - window]) gt least
    let m = length(long)
    let phases = phases + mean((long[1, m - 1] - long[0, m - 2]) gt 0.5) * (m - 1)
  end
end
let glitches = {$raw}.pulses - phases
echo "glitches = $&glitches"
.endc

.end
