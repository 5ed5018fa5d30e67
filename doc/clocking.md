# Clocking, comparator and latch

The clock generator makes every phase of the modulator from mod_clk with sg13_lv_nmos and sg13_lv_pmos devices, rppd resistors and cap_cmim capacitors. The comparator is a StrongARM with a capacitive level shift and an SR latch, and the latch after it holds bs through phase 1. All three run from vdda and vssa.

## Clock generator

Two NOR gates form the non-overlap core. The phase 1 node (early1) is the NOR of the inverted mod_clk and the chain back from p2, and the phase 2 node (early2) is the NOR of mod_clk and the chain back from p1. Every delay in the cell is one rppd resistor into a cap_cmim, read by an inverter, so each edge of mod_clk moves only a few nodes.

- The early phases are driven from the core nodes. p1e sits two inversions from early1 and p1e_b one, so the complement leads its phase by one inverter.
- Each delayed phase is taken from its early output through an RC and two inverters. The complement (p1_b) is driven from p1, and lat_en is the complement of p1 with its own driver.
- Each chain back starts from the complement of a delayed phase, the last output of the pair to switch. Its RC is read by one inverter that feeds the core. An early phase therefore rises only after the opposite delayed pair has switched and a further RC has passed, and a delayed phase moves only after its early phase has moved. Because the chain starts from p1_b, the inversion that drives p1_b from p1 delays the opposite early phase by as much, and the gaps keep their size.
- cmp_clk is the complement of p2e with its own driver. It rises at the fall of p2e, when the second integrator stops integrating, and falls at the next rise of p2e.

The inverters and NOR gates take the sizes of the kit cells they replaced (inv_1, inv_2, inv_4, nor2_2), with the kit's finger layout and junction areas. The cell has 84 MOS devices, against 116 when it was built from kit cells, and a transistor-level conversion evaluates one model for each of them at every time point.

| Delay | Driven from | Resistor | Capacitor | Read by |
| --- | --- | --- | --- | --- |
| early to delayed | p1e, p2e | rppd, w = 0.5 um, l = 77 um (40 kohm) | cap_cmim 4.2 um x 4.2 um | an inverter of inv_2 size |
| non-overlap | p1_b, p2_b | rppd, w = 0.5 um, l = 77 um (40 kohm) | cap_cmim 9 um x 9 um | an inverter of inv_1 size |

The RC node crosses the threshold of its inverter slowly, so each delay follows the passives (rppd from 234 to 286 ohm per square, cap_cmim within 10 %) as well as the threshold and speed of the inverters. The capacitors were sized to leave margin at the crossings of the process corners with both supply and temperature ends, and at the two corners where the passives oppose the transistors, against these requirements:

- p1e and p2e are at least 3 ns apart, and a delayed phase is at least 2.5 ns from the opposite early phase.
- p1 and p2 follow p1e and p2e by 0.8 ns to 2.5 ns on both edges.
- Every output edge is under 0.5 ns into the modulator's loads.
- The gated phases have no glitch.

### Resampling of int_reset

int_reset changes at a rise of mod_clk, while p2e and p2 are still falling. A clocked inverter passes it to reset_b only while both phase families are off. Its PMOS stack holds early1, early2, p1 and p2 and its NMOS stack their complements early1_b, early2_b, p1_b and p2_b, each in series with the data device next to reset_b. An inverter gives reset_q, and a long, narrow inverter from reset_q holds reset_b while the stacks are off. The enables are the first node of each family to rise and the last to fall, so the window opens about one delay after p2 has fallen (1.8 ns after the rise of mod_clk at ff, 1.32 V, -40 C) and closes before p1e can rise.

Each gated phase is a NOR of its phase's complement and reset_q or reset_b, for example p1e_run = NOR(p1e_b, reset_q). The phase input is high whenever reset_q or reset_b moves, so no gated phase can glitch. p1_run, p1_rst and p2_run take late1_b and late2_b, the nodes one stage ahead of p1 and p2. Taken from p1_b and p2_b, they would still be low when the window opens on p1 and p2, and a fast write could pass a short pulse.

| Output | Driver | Load in the modulator and in the testbench |
| --- | --- | --- |
| p1e | inverter, inv_4 size | 18 NMOS switch gates, 23 um in all |
| p1e_b | inverter, inv_4 size | 6 PMOS switch gates, 23 um |
| p2e | inverter, inv_4 size | 18 NMOS switch gates, 21 um |
| p2e_b | inverter, inv_4 size | 4 PMOS switch gates, 14 um |
| p1 | inverter, inv_2 size | none outside the cell |
| p1_b | inverter, inv_2 size | the second integrator's injection buffer (buf_1) |
| p2 | inverter, inv_2 size | an or2_1 input in the front end and two and2_1 inputs in the second integrator |
| p2_b | inverter, inv_2 size | the first integrator's injection buffer (buf_2) |
| p1e_run, p1e_rst, p2e_run, p2e_rst | NOR, PMOS 2.24 um | 2 NMOS switch gates of 0.5 um |
| p1_run | NOR, PMOS 4.48 um | two nand2_1 and two a21oi_1 inputs in the front end |
| p1_rst | NOR, PMOS 4.48 um | one or2_1 input in the front end |
| p2_run | NOR, PMOS 2.24 um | none outside the cell |
| cmp_clk | inverter, inv_2 size | the comparator's inv_2 |
| lat_en | inverter, inv_1 size | the latch's enable inverter, pass NMOS and keeper PMOS |

The testbench hangs exactly these gates on each output, with the widths they have in the integrators, the comparator, the latch and the front end. It used to load the gated early phases with four 2 um switch gates where the modulator has two 0.5 um gates, and p1 and p2_run with gates that the modulator does not have. The cell carries its own wire load estimates on every output (40 fF on an early phase or its complement, 30 fF on a delayed phase, 10 to 30 fF on the others). The receiving cells should not add them again.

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
| clockgen gap_ns | 4.17 | 5.76 | 3.32 |
| clockgen early_gap_ns | 5.66 | 7.89 | 4.51 |
| clockgen delay_ns | 1.34 to 1.48 | 1.90 to 2.14 | 1.09 to 1.17 |
| clockgen skew_ns | 0.036 | 0.059 | 0.029 |
| clockgen edge_ns | 0.24 | 0.34 | 0.21 |
| clockgen glitches | 0 | 0 | 0 |
| clockgen supply_ua | 3.1 | 2.6 | 5.5 |
| clockgen time_points | 570 | 568 | 555 |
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

The clock rows also hold at both supply ends and both temperature ends of every process corner (clockgen, 12 points, schematic, the modulator's loads):

| Figure | Worst of the 12 points | Where |
| --- | --- | --- |
| gap_ns | 3.29 | fast_hot at -40 C, 1.32 V |
| early_gap_ns | 4.45 | fast_hot at -40 C, 1.32 V |
| delay_ns | 1.06 to 2.14 | fast_hot at -40 C, 1.32 V and slow_cold at -40 C, 1.08 V |
| edge_ns | 0.37 | slow_cold at 125 C, 1.08 V |
| glitches | 0 | every point |

The clockgen figures above are from the transistor-level cell.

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

- The clock generator's rows run at the supply and temperature ends of each corner. Slow transistors with fast passives give a gap of 4.15 ns and a delay of 1.45 to 1.65 ns, fast transistors with slow passives a gap of 4.79 ns and a delay of 1.47 to 1.57 ns (clockgen at ss_cold_bcs and ff_hot_wcs, schematic).
- No mismatch run was made on the clock generator or the comparator, so the 1 mV decisions show timing only.
- The kickback depends on the output impedance of the second integrator, which the 5 kohm source only stands in for.
