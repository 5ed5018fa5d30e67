Comparator gate reset switch: junction and channel current against gate voltage

.param vdd=1.2
.param vcmi=0.2

* The stacked switch as in the comparator, with its gates at ground as in phase 2, and a copy
* of its outer device with drain and source joined, so that only the junctions conduct.
Vgate off 0 0
Vreference reference 0 {vcmi}
Vnode node 0 0
Vswitch node drain 0
XMswitch drain off middle 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMswitch2 middle off reference 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
Vjunction node joined 0
XMjunction joined off joined 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

.control
dc vnode -0.7 0.2 0.002
* currents into the gate node
let switch_current = -i(vswitch)
let junction_current = -i(vjunction) / 2

* LEVEL WHERE THE JUNCTION CONDUCTS
* The junction may take a tenth of the charge that a 1 mV input puts on the gate (75 fF
* times 1 mV) over the longest hold, 1 us of phase 2 in high-resolution mode.
let limit = 0.1 * 75e-15 * 1e-3 / 1e-6
meas dc junction_level_v when junction_current=$&limit fall=1

* CURRENT AND CONDUCTANCE AT THE GATE LEVELS MET
* The conductance sets how fast the difference between the two gates decays, g / 233 fF.
let switch_conductance = -deriv(switch_current)
meas dc junction_a_at_m016 find junction_current at=-0.16
meas dc switch_a_at_m016 find switch_current at=-0.16
meas dc switch_s_at_m016 find switch_conductance at=-0.16
meas dc switch_a_at_m006 find switch_current at=-0.06
meas dc switch_s_at_m006 find switch_conductance at=-0.06
meas dc switch_a_at_m003 find switch_current at=-0.03
meas dc switch_s_at_m003 find switch_conductance at=-0.03
meas dc switch_a_at_0 find switch_current at=0
meas dc switch_s_at_0 find switch_conductance at=0

* DIFFERENCE KEPT OVER A FAST-MODE HOLD
* share of the gate difference left after the 250 ns of phase 2 with both gates at -0.16 V
let kept_m016 = exp(-switch_s_at_m016 * 250e-9 / 233e-15)
echo "kept_m016 = $&kept_m016"
.endc

.end
