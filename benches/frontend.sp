Front end and bias, clocked at the modulator rate

.param vdd=1.2
.param hires=0
.param tper={500n + 1.5u*hires}
.param tgap=5n
.param tedge=0.2n
.param tramp=1u
.param t0=1.5u
.param nsettle=18
.param nmeas=12
.param tstop={t0 + (nsettle + nmeas)*tper + 10n}

.option method=gear reltol=1e-4
.tran 0.5n {tstop} 0 2n

* SUPPLIES
Vdda vdda 0 pwl(0 0 {tramp} {vdd})
Vbench vbench 0 pwl(0 0 {tramp} {vdd})

* BIAS CURRENT
Ibias vbench ibias 5u
Rbias vbench ibias 10Meg
Cbias ibias 0 1p

* CLOCKS AND BS
Vp1 p1_source 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2 - tgap - tedge} {tper})
Vp2 p2_source 0 pulse(0 {vdd} {t0 + tper/2} {tedge} {tedge} {tper/2 - tgap - tedge} {tper})
Rp1 p1_source p1_in 1k
Rp2 p2_source p2_in 1k
Xp1_buf p1 p1_in vbench 0 sg13g2_buf_2
Xp2_buf p2 p2_in vbench 0 sg13g2_buf_2
Xp1_inv p1_b p1 vbench 0 sg13g2_inv_1
Xp2_inv p2_b p2 vbench 0 sg13g2_inv_1

* Pattern 0 1 1 0 0 1, changing in the middle of phase 2 before each cycle.
Vbs bs_source 0 pwl(0 0 {tper - tedge} 0 {tper} {vdd} {3*tper - tedge} {vdd} {3*tper} 0
+ {5*tper - tedge} 0 {5*tper} {vdd} {6*tper - tedge} {vdd} {6*tper} 0) r=0 td={t0 - tper/4}
Rbs bs_source bs_in 1k
Xbs_buf bs bs_in vbench 0 sg13g2_buf_1

Vmode mode_source 0 pwl(0 0 {tramp} {hires*vdd})
Rmode mode_source mode_in 1k
Xmode_buf mode_q mode_in vbench 0 sg13g2_buf_1

* CELLS
Xbias ibias mode_q vbp_fe vbp_op vcmi vrref vdda 0 bias
Xfe pl_vbe_p pl_vbe_n pl_dvbe_p pl_dvbe_n vbe1 vbe2 bs p1 0 p2 vbp_fe vdda 0 frontend

* OPAMP UNIT LOAD
* One repeat of the opamp's unit device stands for the integrators' tails on vbp_op.
XMop_unit opamp_drain vbp_op vbench vbench sg13_lv_pmos w=6u l=1u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
Vopamp_drain opamp_drain 0 0.6

* SAMPLING CAPACITORS
* As in the first integrator: alpha C is seven 0.25 pF units and C is 1.03 units, alpha = 6.8.
XCvp sum_p pl_vbe_p cap_cmim w=13.07u l=13.07u
XCvn sum_n pl_vbe_n cap_cmim w=13.07u l=13.07u
XCdp1 sum_p pl_dvbe_p cap_cmim w=12.88u l=12.88u
XCdp2 sum_p pl_dvbe_p cap_cmim w=12.88u l=12.88u
XCdp3 sum_p pl_dvbe_p cap_cmim w=12.88u l=12.88u
XCdp4 sum_p pl_dvbe_p cap_cmim w=12.88u l=12.88u
XCdp5 sum_p pl_dvbe_p cap_cmim w=12.88u l=12.88u
XCdp6 sum_p pl_dvbe_p cap_cmim w=12.88u l=12.88u
XCdp7 sum_p pl_dvbe_p cap_cmim w=12.88u l=12.88u
XCdn1 sum_n pl_dvbe_n cap_cmim w=12.88u l=12.88u
XCdn2 sum_n pl_dvbe_n cap_cmim w=12.88u l=12.88u
XCdn3 sum_n pl_dvbe_n cap_cmim w=12.88u l=12.88u
XCdn4 sum_n pl_dvbe_n cap_cmim w=12.88u l=12.88u
XCdn5 sum_n pl_dvbe_n cap_cmim w=12.88u l=12.88u
XCdn6 sum_n pl_dvbe_n cap_cmim w=12.88u l=12.88u
XCdn7 sum_n pl_dvbe_n cap_cmim w=12.88u l=12.88u

* SUMMING NODES
Vsum sum_level 0 0.2
Rsum_p sum_level sum_p 10k
Rsum_n sum_level sum_n 10k
Csum_p sum_p 0 100p
Csum_n sum_n 0 100p

* LEVEL-SHIFT CAPACITOR LOAD
* Four 3 pF capacitors trade charge with vrref and vcmi as the integrators' level-shift
* capacitors do. The reset side follows the references, 67 mV and 3 mV away, with the sign
* of bs and opposite in the two halves, because the front end drives the halves in antiphase.
Breset_p reset_p 0 V = v(vrref) + 0.067*(2*v(bs)/{vdd} - 1)
Breset_n reset_n 0 V = v(vrref) - 0.067*(2*v(bs)/{vdd} - 1)
Bsummer_p summer_p 0 V = v(vcmi) + 0.003*(2*v(bs)/{vdd} - 1)
Bsummer_n summer_n 0 V = v(vcmi) - 0.003*(2*v(bs)/{vdd} - 1)

XCls1 top1 bottom1 cap_cmim w=44.6u l=44.6u
XMt1a top1 p1_b vrref vbench sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMb1a bottom1 p1 vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMt1b top1 p2_b reset_p vbench sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMb1b bottom1 p2 summer_p 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

XCls2 top2 bottom2 cap_cmim w=44.6u l=44.6u
XMt2a top2 p1_b vrref vbench sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMb2a bottom2 p1 vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMt2b top2 p2_b reset_n vbench sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMb2b bottom2 p2 summer_n 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

XCls3 top3 bottom3 cap_cmim w=44.6u l=44.6u
XMt3a top3 p2_b vrref vbench sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMb3a bottom3 p2 vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMt3b top3 p1_b reset_p vbench sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMb3b bottom3 p1 summer_p 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

XCls4 top4 bottom4 cap_cmim w=44.6u l=44.6u
XMt4a top4 p2_b vrref vbench sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMb4a bottom4 p2 vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMt4b top4 p1_b reset_n vbench sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMb4b bottom4 p1 summer_n 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* TIMING FOR THE SCRIPT
Vtime_t0 time_t0 0 {t0}
Vtime_tper time_tper 0 {tper}
Vtime_tgap time_tgap 0 {tgap}
Vtime_nsettle time_nsettle 0 {nsettle}
Vtime_nmeas time_nmeas 0 {nmeas}

.save v(vbe1) v(vbe2) v(pl_dvbe_p) v(pl_dvbe_n) v(vcmi) v(vrref) v(vdda) i(vdda) i(vopamp_drain)
.save @q.xfe.xq1a.qnpn13g2[ic] @q.xfe.xq1b.qnpn13g2[ic] @q.xfe.xq1c.qnpn13g2[ic] @q.xfe.xq1d.qnpn13g2[ic]
.save @q.xfe.xq2a.qnpn13g2[ic] @q.xfe.xq2b.qnpn13g2[ic] @q.xfe.xq2c.qnpn13g2[ic] @q.xfe.xq2d.qnpn13g2[ic]
.save v(time_t0) v(time_tper) v(time_tgap) v(time_nsettle) v(time_nmeas)

.control
run

let t0 = v(time_t0)[0]
let tper = v(time_tper)[0]
let tgap = v(time_tgap)[0]
let first = v(time_nsettle)[0]
let last = first + v(time_nmeas)[0]
let from = t0 + first*tper
let to = t0 + last*tper

* AVERAGES
let supply = -1e6*i(vdda)
let margin = v(vdda) - v(vrref)
let opamp = 1e6*i(vopamp_drain)
meas tran supply_ua avg supply from=$&from to=$&to
meas tran vcmi_v avg v(vcmi) from=$&from to=$&to
meas tran vrref_margin_v avg margin from=$&from to=$&to
meas tran opamp_unit_ua avg opamp from=$&from to=$&to

* Resample on the output step so that phase ends are plain indices.
let q1 = @q.xfe.xq1a.qnpn13g2[ic] + @q.xfe.xq1b.qnpn13g2[ic] + @q.xfe.xq1c.qnpn13g2[ic] + @q.xfe.xq1d.qnpn13g2[ic]
let q2 = @q.xfe.xq2a.qnpn13g2[ic] + @q.xfe.xq2b.qnpn13g2[ic] + @q.xfe.xq2c.qnpn13g2[ic] + @q.xfe.xq2d.qnpn13g2[ic]
linearize v(vbe1) v(vbe2) v(pl_dvbe_p) v(pl_dvbe_n) v(vcmi) v(vrref) v(vdda) q1 q2 v(time_t0) v(time_tper) v(time_tgap) v(time_nsettle) v(time_nmeas)
let step = time[1] - time[0]
let t0 = v(time_t0)[0]
let tper = v(time_tper)[0]
let tgap = v(time_tgap)[0]
let first = v(time_nsettle)[0]
let last = first + v(time_nmeas)[0]
let from = t0 + first*tper
let to = t0 + last*tper

* PHASE-END SAMPLES
let vbe2_sum = 0
let dvbe_sum = 0
let ratio_sum = 0
let count = 0
let k = first
while k < last
  let end1 = floor((t0 + k*tper + tper/2 - tgap - 0.5n)/step + 0.5)
  let end2 = floor((t0 + (k + 1)*tper - tgap - 0.5n)/step + 0.5)
  let vbe2_sum = vbe2_sum + v(vbe2)[end1] + v(vbe2)[end2]
  let dvbe_sum = dvbe_sum + v(vbe2)[end1] - v(vbe1)[end1] + v(vbe2)[end2] - v(vbe1)[end2]
  let ratio_sum = ratio_sum + q2[end1]/q1[end1] + q2[end2]/q1[end2]
  let count = count + 2
  let k = k + 1
end
let vbe2_v = vbe2_sum/count
let dvbe = dvbe_sum/count
let dvbe_mv = 1000*dvbe
let mu = 6.8*dvbe/(vbe2_v + 6.8*dvbe)
let current_ratio = ratio_sum/count

* SETTLING ON Q1
* The residue is taken as the plate's movement over the last 50 ns of the phase, which bounds it
* while tau stays under 72 ns. Tau comes from the tail between 25 ns and 50 ns into the phase.
* Below about 6 ns the tail at 50 ns is within the solver's tolerance, so tau is then taken
* between 10 ns and 25 ns.
let settle_ppm = 0
let settle_n_ppm = 0
let tau_ns = 0
let k = first
while k < last
  let bit = k - 6*floor(k/6)
  if bit = 0 | bit = 3 | bit = 4
    let start = t0 + k*tper
    let at0 = floor((start + 10n)/step + 0.5)
    let at1 = floor((start + 25n)/step + 0.5)
    let at2 = floor((start + 50n)/step + 0.5)
    let end1 = floor((start + tper/2 - tgap - 0.5n)/step + 0.5)
    let before = floor((start + tper/2 - tgap - 50.5n)/step + 0.5)
    let e1 = v(pl_dvbe_p)[at1] - v(pl_dvbe_p)[end1]
    let e2 = v(pl_dvbe_p)[at2] - v(pl_dvbe_p)[end1]
    if e2/e1 > 0.02
      let tau = 25n/ln(e1/e2)
    else
      let e1 = v(pl_dvbe_p)[at0] - v(pl_dvbe_p)[end1]
      let e2 = v(pl_dvbe_p)[at1] - v(pl_dvbe_p)[end1]
      let tau = 15n/ln(e1/e2)
    end
    let ppm = 1e6*abs(v(pl_dvbe_p)[end1] - v(pl_dvbe_p)[before])/dvbe
    if ppm > settle_ppm
      let settle_ppm = ppm
    end
    if 1e9*tau > tau_ns
      let tau_ns = 1e9*tau
    end
    let start = start + tper/2
    let at0 = floor((start + 10n)/step + 0.5)
    let at1 = floor((start + 25n)/step + 0.5)
    let at2 = floor((start + 50n)/step + 0.5)
    let end2 = floor((start + tper/2 - tgap - 0.5n)/step + 0.5)
    let before = floor((start + tper/2 - tgap - 50.5n)/step + 0.5)
    let f1 = v(pl_dvbe_n)[at1] - v(pl_dvbe_n)[end2]
    let f2 = v(pl_dvbe_n)[at2] - v(pl_dvbe_n)[end2]
    if f2/f1 > 0.02
      let tau = 25n/ln(f1/f2)
    else
      let f1 = v(pl_dvbe_n)[at0] - v(pl_dvbe_n)[end2]
      let f2 = v(pl_dvbe_n)[at1] - v(pl_dvbe_n)[end2]
      let tau = 15n/ln(f1/f2)
    end
    let ppm = 1e6*abs(v(pl_dvbe_n)[end2] - v(pl_dvbe_n)[before])/dvbe
    if ppm > settle_n_ppm
      let settle_n_ppm = ppm
    end
    if 1e9*tau > tau_ns
      let tau_ns = 1e9*tau
    end
  end
  let k = k + 1
end

* RIPPLE
let lo = floor(from/step + 0.5)
let hi = floor(to/step + 0.5)
let vcmi_window = v(vcmi)[lo,hi]
let margin_window = v(vdda)[lo,hi] - v(vrref)[lo,hi]
let vcmi_ripple_mv = 1000*(vecmax(vcmi_window) - vecmin(vcmi_window))
let vrref_ripple_mv = 1000*(vecmax(margin_window) - vecmin(margin_window))

echo "vbe2_v = $&vbe2_v"
echo "dvbe_mv = $&dvbe_mv"
echo "mu = $&mu"
echo "current_ratio = $&current_ratio"
echo "settle_ppm = $&settle_ppm"
echo "settle_n_ppm = $&settle_n_ppm"
echo "tau_ns = $&tau_ns"
echo "vcmi_ripple_mv = $&vcmi_ripple_mv"
echo "vrref_ripple_mv = $&vrref_ripple_mv"
* DC POINT
* A second transient with phase 2 held, so the plates rest on their diodes as in the
* temperature bench's DC points. An operating point alone failed to converge at slow_cold.
set mu_clocked = "$&mu"
let top = vecmax(v(vdda))
alter @vp1[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vp2[pulse] = [ $&top $&top 0 1n 1n 1u 2u ]
tran 2n 4u
let last = length(time) - 1
let dvbe_dc = v(vbe2)[last] - v(vbe1)[last]
let mu_dc = 6.8*dvbe_dc/(v(vbe2)[last] + 6.8*dvbe_dc)
let mu_clock_dc = $mu_clocked - mu_dc
let mu_clock_dc_abs = abs(mu_clock_dc)
echo "mu_dc = $&mu_dc"
echo "mu_clock_dc = $&mu_clock_dc"
echo "mu_clock_dc_abs = $&mu_clock_dc_abs"
.endc

.end
