# Clocking, comparator and latch

The clock generator makes every phase of the modulator from mod_clk with kit standard cells, rppd resistors and cap_cmim capacitors. The comparator is a StrongARM with a capacitive level shift and an SR latch, and the latch after it holds bs through phase 1. All three run from vdda and vssa.

## Clock generator

Two NOR gates form the non-overlap core. The phase 1 node (early1) is the NOR of the inverted mod_clk and the chain back from p2, and the phase 2 node (early2) is the NOR of mod_clk and the chain back from p1. Every delay in the cell is one rppd resistor into a cap_cmim, read by a kit inverter, so each edge of mod_clk moves only a few nodes.

- The early phases are driven from the core nodes. p1e sits two inversions from early1 and p1e_b one, so the complement leads its phase by one inv_2.
- Each delayed phase is taken from its early output through an RC and two inv_1. p1 sits two inversions from the RC node and p1_b three.
- Each chain back starts from the complement of a delayed phase, the last output of the pair to switch. Its RC is read by one inv_1 that feeds the core. An early phase therefore rises only after the opposite delayed pair has switched and a further RC has passed, and a delayed phase moves only after its early phase has moved.
- cmp_clk is the complement of p2e with its own driver. It rises at the fall of p2e, when the second integrator stops integrating, and falls at the next rise of p2e.
- lat_en is the complement of p1 with its own driver.

| Delay | Driven from | Resistor | Capacitor | Read by |
| --- | --- | --- | --- | --- |
| early to delayed | p1e, p2e | rppd, w = 0.5 um, l = 77 um (40 kohm) | cap_cmim 4.2 um x 4.2 um | two inv_1 |
| non-overlap | p1_b, p2_b | rppd, w = 0.5 um, l = 77 um (40 kohm) | cap_cmim 9 um x 9 um | one inv_1 |

The RC node crosses the threshold of its inverter slowly, so each delay follows the passives (rppd from 234 to 286 ohm per square, cap_cmim within 10 %) as well as the threshold and speed of the inverters. The capacitors were sized to leave margin at slow_cold and at fast_hot against these requirements, which hold at every corner:

- p1e and p2e are at least 3 ns apart, and a delayed phase is at least 2.5 ns from the opposite early phase.
- p1 and p2 follow p1e and p2e by 0.8 ns to 2.5 ns on both edges.
- Every output edge is under 0.5 ns into the loads below.
- The gated phases have no glitch.

int_reset changes at a rise of mod_clk, while p2e and p2 are still falling. A kit latch (sg13g2_dlhq_1) therefore passes it on only while early1, early2 and the two delayed nodes are all low, which happens in the dead times between the phases. The gated phases are AND gates of a core or delayed node with the resampled int_reset, and they cannot glitch because their phase input is low whenever the resampled value moves.

| Output | Driver | Load in the testbench |
| --- | --- | --- |
| p1e, p2e | inv_4 | 12 NMOS switch gates (W = 2 um, L = 0.13 um) and 50 fF |
| p1e_b, p2e_b | inv_4 | 12 PMOS switch gates and 50 fF |
| p1, p2, p1_b, p2_b | inv_2 | a buf_2 driving a 0.2 pF cap_cmim plate, and two inverters |
| p1e_run, p1e_rst, p2e_run, p2e_rst | and2_2 | 4 NMOS switch gates |
| p1_run | and2_2 | 4 nand2 inputs |
| p2_run | and2_2 | 2 nand2 inputs |
| p1_rst | and2_2 | one or2 input |
| cmp_clk | inv_2 | one inv_2, as in the comparator |
| lat_en | inv_1 | one inv_1 |

The cell carries its own wire load estimates on every output (40 fF on an early phase or its complement, 30 fF on a delayed phase, 10 to 30 fF on the others). The receiving cells should not add them again.

## Comparator

| Port | Use |
| --- | --- |
| in_p, in_n | second integrator outputs |
| clk | cmp_clk, which evaluates while high |
| q, qb | decision, with q high when in_p is above in_n |
| p1e | holds the gates at vcmi |
| vcmi | gate reset level, about 0.2 V |
| vdda, vssa | supplies |

A capacitor Cs (75 fF) couples each input to its gate, and Ca (152 fF) ties the gate to vssa. During p1e an NMOS switch holds the gate at vcmi while the input sits at its reset level, so in phase 2 the gate moves by 0.32 of the input step (about 0.37 at fast_hot, where the gate's parasitics count for more). The divider is needed because the inputs fall by up to 0.72 V in the conversion at fast_hot (from a reset level of 0.98 V down to 0.26 V), which with Cs alone would take the gate to about -0.5 V. With the divider the lowest gate voltage in that conversion is -0.064 V (conversion, fast_hot, schematic).

The input pair is PMOS because its gates sit near 0.2 V. The StrongARM is reset to ground while clk is low and evaluates at its rise. Two nor2_1 gates form the SR latch, which holds q and qb across the reset. Nothing conducts in either state, so the idle current is leakage.

Offset was not simulated. Referred to the input it is three times the StrongARM's own offset because of the divider, and both integrators shape it. The gate node samples about 230 fF, which gives 0.13 mV rms of kT/C noise at the gate and about 0.4 mV at the input (computed, not simulated).

### Reset switch at 125 C

Each gate is reset through two 0.3 um switches in series, with a middle node of their own. Through phase 2 both have their gates at ground and vcmi on the far side. Once the gate node falls below ground, the outer switch's junction on that node is forward biased and its channel conducts from the gate node's side. The reset_switch testbench sweeps the gate node from -0.7 V to 0.2 V against the stack as drawn in the comparator, and against a copy of the outer switch with drain and source joined, which leaves only the junctions.

We count the junction as conducting once it would take a tenth of the charge that a 1 mV input puts on the gate (Cs times 1 mV, 75 aC) within the longest hold, 1 us of phase 2 in high-resolution mode. That is 7.5 pA, which the junction reaches at -0.216 V (reset_switch, fast_hot, schematic). The row cmp_gate_low holds the lowest gate of the conversion above -0.2 V at every corner. At -0.16 V, the level that the conversion reached before the second integrator's reset level was lowered, the junction carries 1.6 pA.

The channel carries far more than the junction:

| Gate node | Stack current | Conductance | Difference kept, 250 ns | Difference kept, 1 us |
| --- | --- | --- | --- | --- |
| -0.16 V | 20.6 nA | 503 nS | 0.58 | 0.12 |
| -0.06 V | 1.7 nA | 43 nS | 0.96 | 0.83 |
| -0.03 V | 0.81 nA | 21 nS | 0.98 | 0.92 |
| 0 V | 0.38 nA | 9.6 nS | 0.99 | 0.96 |

Currents and conductances are from reset_switch at fast_hot (schematic). The current is the same function of voltage on both gates, so it cannot reverse their order, but it shrinks their difference at the rate g / 233 fF. The last two columns are that decay over a fast-mode and a high-resolution hold, and the bench prints the first of them at -0.16 V as kept_m016, which the row comparator_reset_kept holds at 0.5 or more. A single 0.5 um switch kept 0.14 there (74 nA, 1.84 uS). A longer switch leaks more in this kit, so the stack is the remedy, and no stack removes the current, because the outer switch always has the gate node as its source (failure note on the comparator reset switch). A mismatch between the two stacks would add an offset, and both the decay and the offset grow with temperature. No mismatch run was made.

A fast-mode conversion with the stack and the second integrator's wider reset switch gives a lowest gate of -0.029 V at fast_hot, against -0.026 V with the single switch, with no change of the divider (conversion, fast_hot, integrator1 extracted). The stack no longer pulls a gate that is below ground back up, which the comparator bench shows as 1 mV at fast_hot.

## Latch

The latch is a transmission gate into a storage inverter with a clocked keeper, and an output inverter sized for the bs load of about 50 fF. q follows d while en is high and holds while en is low.

In the modulator the comparator decides at the fall of p2e, and the latch is transparent until p1 rises. bs therefore takes the new decision in the gap before p1 and holds it through phase 1, even if a slow decision were still moving.

## Testbenches

Every bench starts from a supply ramp and drives mod_clk through 1 kohm into a kit buffer. The clock generator, the comparator with the latch, and the load gates have separate supplies, so each supply figure belongs to its own cell.

- clockgen toggles int_reset at three rises of mod_clk, and its clock buffer input carries 20 fF beside the 1 kohm. A phase is taken as off once its gate is below 10 % of the supply and its complement above 90 %, and as on when either crosses. gap_ns is the smallest gap from one phase family off to the other on (p1e or p2e, and p1 or p2 against the opposite early phase), and early_gap_ns the same between early phases alone. delay_ns is printed for each edge of p1 and p2 against its early phase at 50 %. edge_ns is the slowest 10 to 90 % edge of all outputs. A pulse or notch on a gated phase that holds no 20 ns window is counted in glitches. time_points is the number of time points per modulator cycle, with the largest step of 5 ns that the conversion also uses.
- comparator feeds in_p and in_n through 5 kohm from sources that sit at vdd - reset_drop in phase 1 and ramp in phase 2 to common plus or minus half of the step. reset_drop takes 0.3 V and 0.45 V and common 0.4 V and 0.55 V, which spans the second integrator's reset levels and outputs in the conversions, and the comparator rows hold at all four combinations. The gates follow the inputs through capacitors, so only the fall from the reset level to the common level matters. At the supply and temperature crossings the rows take the smallest fall (0.45 V and 0.55 V) at 1.08 V and the largest (0.3 V and 0.4 V) at 1.32 V, because a run costs about 45 s of CPU. The clock input carries 20 fF beside its 1 kohm, as in the clockgen bench. The steps are +-1 mV, +-10 mV and +-300 mV in an order where every 1 mV cycle reverses the previous decision. errors counts wrong values of q and of bs. decision_ns is the worst time from the rise of cmp_clk to q at 90 % (or 10 %) of the supply in the 1 mV cycles. input_ff is the charge into in_p over its step back to the reset level, while its gate is held. kickback_mv is the largest move of in_p - in_n within 10 ns of a 1 mV decision, and gate_low_v the lowest gate voltage.
- latch toggles d once while en is low and once while it is high in every cycle.

## Results

Schematic, from `signoff sim` on each bench. The comparator's figures span its four input-level combinations.

| Figure | typ | slow_cold | fast_hot |
| --- | --- | --- | --- |
| clockgen gap_ns | 4.21 | 5.82 | 3.35 |
| clockgen early_gap_ns | 5.65 | 7.94 | 4.46 |
| clockgen delay_ns | 1.36 to 1.40 | 1.99 to 2.04 | 1.07 to 1.09 |
| clockgen skew_ns | 0.023 | 0.042 | 0.022 |
| clockgen edge_ns | 0.23 | 0.32 | 0.20 |
| clockgen glitches | 0 | 0 | 0 |
| clockgen supply_ua | 3.8 | 3.2 | 6.1 |
| clockgen time_points | 615 | 616 | 603 |
| comparator errors | 0 | 0 | 0 |
| comparator decision_ns | 0.658 to 0.661 | 1.30 to 1.33 | 0.446 |
| comparator supply_ua | 0.22 | 0.18 | 0.39 |
| comparator idle_ua | 0.0015 to 0.0016 | 0.0008 to 0.0010 | 0.096 to 0.097 |
| comparator input_ff | 82 | 82 to 83 | 76 |
| comparator kickback_mv | 0.87 to 1.00 | 0.53 to 0.72 | 1.14 to 1.25 |
| comparator gate_low_v | -0.042 to 0.055 | 0.006 to 0.104 | -0.091 to 0.005 |
| reset_switch junction_level_v | -0.508 | -0.672 | -0.216 |
| reset_switch kept_m016 | 0.994 | 1.000 | 0.583 |
| latch errors | 0 | 0 | 0 |
| latch delay_ns | 0.21 | 0.32 | 0.15 |
| latch edge_ns | 0.19 | 0.28 | 0.17 |

The comparator's figures are from the stacked reset switch. input_ff reads 1 fF to 5 fF less than with the single switch, because the stack takes a few ns longer to pull the gate back to vcmi at the start of phase 1, and the measure's window opens 15 ns after the decision. gate_low_v at fast_hot is 1 mV lower, because the stack no longer pulls a gate below ground back up.

The comparator and latch rows also hold at the supply and temperature crossings of each corner. Their figures over those points (comparator at the two level pairs of its crossing rows, latch at all four points, schematic):

| Figure | typ | slow_cold | fast_hot |
| --- | --- | --- | --- |
| comparator errors | 0 | 0 | 0 |
| comparator decision_ns | 0.515 to 0.913 | 0.638 to 1.326 | 0.408 to 0.661 |
| comparator gate_low_v | -0.086 to 0.100 | -0.082 to 0.104 | -0.091 to 0.094 |
| latch errors | 0 | 0 | 0 |
| latch delay_ns | 0.17 to 0.26 | 0.20 to 0.33 | 0.14 to 0.21 |

## Open points

- The clock generator was also run at two crossings that the specification's ranges allow. At the fast corner at -40 C and 1.32 V the delay of p1 and p2 is 1.05 to 1.09 ns, gap_ns is 3.32 and early_gap_ns 4.41. At the slow corner at 125 C and 1.08 V the delay is 1.78 to 1.84 ns, gap_ns is 5.37 and edge_ns 0.35. Slow transistors with fast passives, and the reverse, were not run.
- No mismatch run was made on the clock generator or the comparator, so the 1 mV decisions show timing only.
- The kickback depends on the output impedance of the second integrator, which the 5 kohm source only stands in for.
