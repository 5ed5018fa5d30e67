comparator and latch: decisions, decision time, supply current and input load at 2 MHz

.param vdd=1.2
.param period=500n
.param start=1.2u
.param reset_drop=0.3
.param reset_level={vdd-reset_drop}
.param common=0.5
.param fall={reset_level-common}

* SUPPLIES
* Comparator and latch share Vdda, which supply_ua measures. The clock generator
* has its own source, and the logic buffers and load gates sit on vlogic.
Vdda vdda 0 pwl(0 0 1u {vdd})
Vclock vclock 0 pwl(0 0 1u {vdd})
Vlogic vlogic 0 pwl(0 0 1u {vdd})

* CLOCKS
Vclk clk_src 0 pulse(0 {vdd} {start} 0.3n 0.3n {period/2-0.3n} {period})
Rclk clk_src clk_in 1k
Cclk clk_in 0 20f   ; wire load as in the clockgen bench, and the node no longer sets the time step
Xclk_buf mod_clk clk_in vlogic 0 sg13g2_buf_2
Vrst rst_src 0 0
Rrst rst_src rst_in 1k
Xrst_buf int_reset rst_in vlogic 0 sg13g2_buf_2
Xclockgen mod_clk int_reset p1e p1e_b p2e p2e_b p1 p1_b p2 p2_b p1e_run p1e_rst p2e_run p2e_rst
+ p1_run p2_run p1_rst cmp_clk lat_en vclock 0 clockgen

* Lumped loads of the integrators and the front end on the phases.
Cl_p1e p1e 0 100f
Cl_p1e_b p1e_b 0 100f
Cl_p2e p2e 0 100f
Cl_p2e_b p2e_b 0 100f
Cl_p1 p1 0 30f
Cl_p1_b p1_b 0 30f
Cl_p2 p2 0 30f
Cl_p2_b p2_b 0 30f
Cl_p1e_run p1e_run 0 20f
Cl_p1e_rst p1e_rst 0 20f
Cl_p2e_run p2e_run 0 20f
Cl_p2e_rst p2e_rst 0 20f
Cl_p1_run p1_run 0 20f
Cl_p2_run p2_run 0 20f

* REFERENCE
Vcmi cmi_src 0 0.2
Rcmi cmi_src vcmi 5k

* SECOND INTEGRATOR OUTPUTS
* Each output sits at the reset level in phase 1 and ramps in phase 2 to the common
* mode plus or minus half of the step, then holds until just after the decision. The
* step changes in the middle of phase 1. The 5 kohm stands for the opamp output.
Venv envelope 0 pulse(0 1 {start+period/2+10n} 150n 50n 110n {period})
Vstep step 0 pwl(0 0.3
+ {start+1*period+150n} 0.3 {start+1*period+151n} -0.3
+ {start+2*period+150n} -0.3 {start+2*period+151n} 0.3
+ {start+3*period+150n} 0.3 {start+3*period+151n} -1m
+ {start+4*period+150n} -1m {start+4*period+151n} 1m
+ {start+5*period+150n} 1m {start+5*period+151n} -0.3
+ {start+6*period+150n} -0.3 {start+6*period+151n} 1m
+ {start+7*period+150n} 1m {start+7*period+151n} -10m
+ {start+8*period+150n} -10m {start+8*period+151n} 10m
+ {start+9*period+150n} 10m {start+9*period+151n} -1m
+ {start+10*period+150n} -1m {start+10*period+151n} 0.3
+ {start+11*period+150n} 0.3 {start+11*period+151n} -1m
+ {start+12*period+150n} -1m {start+12*period+151n} -0.3
+ {start+13*period+150n} -0.3 {start+13*period+151n} 1m
+ {start+14*period+150n} 1m {start+14*period+151n} -1m
+ {start+15*period+150n} -1m {start+15*period+151n} 10m
+ {start+16*period+150n} 10m {start+16*period+151n} -10m)
Bin_p src_p 0 v={reset_level - v(envelope)*(fall - v(step)/2)}
Bin_n src_n 0 v={reset_level - v(envelope)*(fall + v(step)/2)}
Rin_p src_p meter_p 5k
Rin_n src_n meter_n 5k
Vmeter_p meter_p in_p 0
Vmeter_n meter_n in_n 0

* DEVICES UNDER TEST
Xcmp in_p in_n cmp_clk q qb p1e vcmi vdda 0 comparator
Xlatch q lat_en bs vdda 0 latch

* bs drives eight kit gates in the front end, the second integrator and the logic.
Xbs_1 n_bs_1 bs vlogic 0 sg13g2_inv_1
Xbs_2 n_bs_2 bs vlogic 0 sg13g2_inv_1
Xbs_3 n_bs_3 bs vlogic 0 sg13g2_inv_1
Xbs_4 n_bs_4 bs vlogic 0 sg13g2_inv_1
Xbs_5 n_bs_5 bs vlogic 0 sg13g2_inv_1
Xbs_6 n_bs_6 bs vlogic 0 sg13g2_inv_1
Xbs_7 n_bs_7 bs vlogic 0 sg13g2_inv_1
Xbs_8 n_bs_8 bs vlogic 0 sg13g2_inv_1
Cbs bs 0 25f       ; wire load estimate

.options method=gear reltol=1e-4
.tran 0.1n 9.9u 0 1n
.save v(vdda) i(Vdda) i(Vmeter_p) v(in_p) v(in_n) v(cmp_clk) v(q) v(bs) v(p1e)
+ v(xcmp.gate_p) v(xcmp.gate_n)

.control
run
let supply = v(vdda)[length(v(vdda)) - 1]
let half = 0.5 * supply
let period = 500n
let start = 1.2u

* STEPS, FROM THE THIRD CYCLE ON
compose steps values 0.3 (-1m) 1m (-0.3) 1m (-10m) 10m (-1m) 0.3 (-1m) (-0.3) 1m (-1m) 10m (-10m)
let first = 2
let count = length(steps)
let difference = v(in_p) - v(in_n)

* DECISIONS
* Cycle k integrates in its phase 2 and is decided at the next rise of mod_clk.
* q is read 100 ns after the decision, and bs in the middle of the next phase 1.
let errors = 0
let slowest = 0
let kick = 0
let k = 0
while k < count
  let decide = start + (first + k + 1) * period
  let sample = decide + 100n
  let hold = decide + 125n
  meas tran q_read find v(q) at=$&sample
  meas tran bs_read find v(bs) at=$&hold
  let expect = steps[k] gt 0
  let errors = errors + ((q_read gt half) ne expect) + ((bs_read gt half) ne expect)
  if abs(steps[k]) lt 2m
    let begin = decide - 20n
    let before = decide - 1n
    let after = decide + 10n
    if expect = 1
      let level = 0.9 * supply
      meas tran took trig v(cmp_clk) val=$&half rise=1 td=$&begin targ v(q) val=$&level rise=1 td=$&begin
    else
      let level = 0.1 * supply
      meas tran took trig v(cmp_clk) val=$&half rise=1 td=$&begin targ v(q) val=$&level fall=1 td=$&begin
    end
    let slowest = max(slowest, took)
    meas tran rest find difference at=$&before
    meas tran upper max difference from=$&before to=$&after
    meas tran lower min difference from=$&before to=$&after
    let kick = max(kick, max(upper - rest, rest - lower))
  end
  let k = k + 1
end
echo "errors = $&errors"
let decision_ns = slowest * 1e9
echo "decision_ns = $&decision_ns"
let kickback_mv = kick * 1e3
echo "kickback_mv = $&kickback_mv"

* SUPPLY CURRENT
let window_start = start + (first + 1) * period
let window_stop = window_start + 12 * period
meas tran iavg avg i(Vdda) from=$&window_start to=$&window_stop
let supply_ua = -iavg * 1e6
echo "supply_ua = $&supply_ua"

* IDLE CURRENT AND LOWEST GATE
* Late in phase 2 the StrongARM is in reset, the inputs are still and the gates float.
let decide = start + (first + 4) * period
let quiet_start = decide - 80n
let quiet_stop = decide - 20n
meas tran iquiet avg i(Vdda) from=$&quiet_start to=$&quiet_stop
let idle_ua = -iquiet * 1e6
echo "idle_ua = $&idle_ua"
let settled = start + period
meas tran low_p min v(xcmp.gate_p) from=$&settled to=$&window_stop
meas tran low_n min v(xcmp.gate_n) from=$&settled to=$&window_stop
let gate_low_v = min(low_p, low_n)
echo "gate_low_v = $&gate_low_v"

* INPUT LOAD
* Charge into in_p while it returns to the reset level after a 1 mV cycle, with
* its gate held at vcmi, over the voltage that it moved.
let decide = start + (first + 2) * period
let begin = decide + 15n
let finish = decide + 110n
meas tran charge integ i(Vmeter_p) from=$&begin to=$&finish
meas tran v_begin find v(in_p) at=$&begin
meas tran v_end find v(in_p) at=$&finish
let input_ff = charge / (v_end - v_begin) * 1e15
echo "input_ff = $&input_ff"
.endc

.end
