Design review
=============

The plan was read against the requirements by reviewers who had no part in it, and each fault below was shown with a failing case before the plan was changed. No limit of the specification was eased. Later cases came from a second reading of the plan and are marked S1 to S4. F1 to F4 and G1 to G5 came from a reading of the first cut and of the changes after it, A1 to A3 from one reviewer's reading of the four-instance front end before it was kept, M1 from a mismatch run of this work, and M2 from the model's replay of the transistor conversion. The table keeps what was found, what changed and which run covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 29 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain unity-gain reset drops the output to the input common mode, so the floating plate of the integrating capacitor falls below ground at fast_hot and its NMOS switch leaks charge that no trim removes.
     - serious
     - The reset goes through a level-shift capacitor to a level near vdda - 0.3 V, above every integrated output, so the floating plate rises in reset.
     - hold bench, row plate_margin (at or above 0 V at every corner in both modes) and charge_lost_fc; conversion bench prints plate_margin_v for both integrators.
   * - R2
     - At 1 uA a unit the diode cannot settle the alpha C capacitor on Q1's node within a phase at 125 C, and the two modes read several degrees apart.
     - serious
     - Unit current 5 uA (Q1 at 5 uA, Q2 at 40 uA).
     - frontend bench, row frontend_tau (16 ns at most); conversion bench ratio_error at every corner.
   * - R3
     - The switched load moves charge from Q2's node to Q1's every cycle, so a model fed from DC sweeps misses the conversion by 0.02 at 1 uA units.
     - serious
     - Front-end figures come from a clocked transient at each mode's rate, sampled at the phase ends, and each mode has its own trim. The frontend bench shows mu within 1e-5 between the two rates at typ, because Q1's node settles completely in every phase.
     - frontend bench (fast and high-resolution timing, row frontend_clock_dc); conversion bench measures mu of its own front end; the temperature bench trims each mode.
   * - R4
     - alpha = 9 and the plan's VBE table did not match the npn13G2 card and left 1.6 C of curvature after the trim.
     - serious
     - alpha set from simulation. With four diode instances and p = 10 (F3) it is 6.8, which leaves 0.19 C to 0.34 C of nominal error over the three corners.
     - temperature bench, row temp_error.
   * - R5
     - MODE went straight to the bias, so a change in the middle of a fast conversion ran its rest at half bias.
     - moderate
     - MODE is registered into mode_q only at the first cycle of int_reset, and the divider and N follow mode_q.
     - logic bench (MODE toggled mid-conversion), logic_reset.
   * - R6
     - An 18-bit DOUT wrapped an all-ones bitstream to zero, so a stuck comparator read coldest and OT never asserted.
     - moderate
     - DOUT is 19 bits. A code outside 0.125 to 0.75 asserts FAULT, which forces OT.
     - logic bench (all-ones and all-zeros streams).
   * - R7
     - The noise budget used C instead of alpha C and let the opamp noise fall with the halved bias.
     - moderate
     - Budget lines corrected. alpha C and Cc are sized against high-resolution noise.
     - resolution bench at every corner, 200 seeded conversions a mode through the model with its noise estimated from .noise: 0.032 C to 0.043 C in high-resolution mode and 0.076 C to 0.100 C in fast mode (rows resolution_hires and resolution_fast met; the 0.02 C stretch row is missed).
   * - R8
     - 0.002 in mu is about 1.8 C, eight times the allowance for gain, settling and charge injection, so an error the model leaves out can pass.
     - moderate
     - A project goal of 6e-4 on ratio_difference, the model's ratio against the transistors'.
     - conversion bench and goal on model_agreement: 2.4e-4 at typ, 3.1e-4 at slow_cold and 7.3e-4 at fast_hot, so the goal is missed at fast_hot and listed as pending with the cause (M2).
   * - R9
     - Running the transistor conversion in two benches doubled the CPU time of CI.
     - moderate
     - One command bench runs the conversion once a corner and prints every figure of it.
     - conversion bench; its measured runtime is in the README.
   * - S1
     - OT compared fast-mode codes only, so a die held in high-resolution mode could heat past shutdown with OT low.
     - serious
     - High-resolution results are compared against their own threshold input (ot_threshold_hr). OT holds between results and through a mode change.
     - logic bench (threshold crossings with hysteresis in both modes, OT across a mode change).
   * - S2
     - Four reset cycles left up to 26 cycles of the conversion with the common mode still settling, with VALID asserted on the result.
     - serious
     - int_reset lasts 32 cycles with the clock running, and during int_reset each half's common-mode feedback sees its own output, so the common mode and the differential state both settle. The front-end plates stay at their rest levels through int_reset, so the common mode settles there to its level in the conversion rather than stepping when the conversion starts. A fast conversion takes 144 us.
     - conversion bench (first conversion after reset, no added wait), row cm_startup; see F4.
   * - S3
     - A code finished in fast mode was read with the high-resolution trim after a mode change, an error of about 2 C.
     - moderate
     - A dout_mode output gives the mode of the code in DOUT and is latched with it.
     - logic bench (mode change in the middle of a conversion).
   * - S4
     - The second integrator's stability was never shown, and its bias is halved in high-resolution mode.
     - moderate
     - A loop-gain bench of the second integrator in unity-gain reset with the comparator as its load.
     - opamp_loop2 bench, rows opamp2_pm and opamp2_gain (every corner, both modes, three reset levels).
   * - F1
     - The first integrator lost 0.81 fC a cycle in fast mode and 1.15 fC in high-resolution mode at fast_hot over a hold, and no row judged it.
     - serious
     - The loss was traced to the opamp's finite gain at the integrating level, (C_X / C2) / A of the state a cycle, not to the plate switches (a holder four times wider changed it by 0.2 %; the plates' own leakage is about 0.1 fC/us). C2 is 5 pF with the common-mode capacitors doubled, and the second integrator's feedback is 30 fF so that b2 / (a1 a2) keeps its value.
     - hold bench, row hold_charge_lost (0.8 fC at every corner in both modes, derived in the design notes from the leakage allowance), each floating plate's leakage and the zero-state offset printed; a 4-sample mismatch run at fast_hot and typ recorded in the failure note on the first integrator's hold.
   * - F2
     - The second integrator reset within 0.1 V of the supply, where its output stage loses gain, while its benches assumed vdda - 0.3 V.
     - serious
     - A split level shift (3 pF precharged between vrref and vcmi, 0.5 pF shorted in phase 2 and joined in reset) keeps the reset level near vrref. Miller capacitor 0.65 pF, injection capacitor 80 fF. opamp_loop2 and the comparator bench step their levels over the range that the conversion shows.
     - conversion bench, rows int2_reset_margin (0.3 V) and cmp_gate_low (-0.2 V); opamp_loop2, rows opamp2_pm and opamp2_gain; comparator rows at four level pairs; reset_switch bench.
   * - F3
     - The kit's 10 % area draw on every npn13G2 instance left a trimmed error of mean + 3 sigma 2.61 C at fast_hot from the front end alone, above the specification's 2.5 C.
     - serious
     - Each diode is four instances in parallel, which halves the draw of the area ratio. p = 10 and alpha = 6.8 (a 1.03-unit VBE capacitor) restore the curvature that the lower current density moved. The swap of Q1 and Q2 waits until the whole specification is built.
     - temperature bench, row temp_error (12 samples at each corner).
   * - F4
     - The common-mode start-up note blamed a low opamp gain at the reset level, which opamp_loop does not show (60 to 61 dB at 0.90 V to 0.96 V).
     - moderate
     - The step at the start of the conversion came from the second integrator's feedback plates, which stood still in int_reset, and its load on vcmi. They now run through int_reset.
     - conversion bench, row cm_startup; the three attempts are in the failure note on the common-mode start-up.
   * - G1
     - A clocked run inside the sampled temperature bench would have carried CI past its limit on two cores.
     - serious
     - Each sample runs one deck of DC points and one AC point.
     - temperature bench (16 s to 47 s of CPU a sample with the model's operating-point and AC block runs); CI's CPU time measured on a clean clone.
   * - G2
     - A fault aimed at temp_error would rerun all 36 samples on one core and time out.
     - serious
     - No fault is aimed at temp_error. The fault that moves a model figure aims at a row without samples: Q1's unit current cell drawn ten times too long, caught by the row model_settling on the resolution bench.
     - fault frontend_unit_cell_length on row model_settling (a settling shift of 1.6e-2 against 1.1e-4 at typ, resolution bench on a patched copy).
   * - G3
     - A stuck swap of the diodes would pass every row.
     - serious, if the swap is built
     - The swap is not built, so nothing can stick. If it is built later, the checks of the finding come with it.
     - none needed now.
   * - G4
     - A nominal clocked correction inside the sampled bench would only add a constant that the trim removes.
     - moderate
     - The temperature bench has no clocked run, and the frontend bench bounds the clocked-to-DC difference instead.
     - frontend bench, row frontend_clock_dc (5e-5 at every corner in both timings).
   * - G5
     - The agreement rows cannot tell the model from an ideal charge balance.
     - moderate
     - The conversion bench replays the transistors' bitstream and front-end samples through the model's integrator equations and prints the predicted outputs' differences from the simulated ones, and the model's ratio difference over the ideal balance's (model_share), bounded by a goal of 0.5.
     - conversion bench: model_share 0.67 (typ), 0.56 (slow_cold) and 1.09 (fast_hot), so the goal is missed and listed as pending (M2); the replayed y1 is 4.8 mV rms from the simulated one at typ against 6.8 mV for the ideal balance.
   * - A1
     - Review of the four-instance front end: the delta-VBE switches on vbe1 settle in 20.8 ns on ss MOS at 125 C and 1.32 V, against 16 ns.
     - moderate
     - Twice as wide switches were tried and set back, because at fast_hot they slowed the plate to 15.6 ns and raised the clocked-to-DC difference to 8.7e-5.
     - make crossings (frontend at ss_hot); recorded in doc/crossings.md.
   * - A2
     - Review: with p = 10, alpha = 7 was no longer near its best at slow_cold (0.49 C of nominal error).
     - moderate
     - alpha = 6.8 through a 1.03-unit VBE capacitor; 0.19 C, 0.24 C and 0.34 C nominal at typ, slow_cold and fast_hot.
     - temperature bench, nominal points.
   * - A3
     - Review: the diodes now sit below the card's fitted VBE range over much of the range, and self-heating cannot be checked at fast_hot with four instances.
     - low
     - Written as caveats in the front-end notes.
     - none.
   * - M1
     - Found with the hold bench's mismatch run: the common-mode feedback injects about 660 fC a cycle into each half against 175 fC of signal, so a mismatch of CC or CA between the halves gives an offset of up to 1.7 fC a cycle (4 samples).
     - moderate
     - Not changed. A constant offset is removed by the trim, and between 1.08 V and 1.32 V the samples' offsets moved by less than 0.1 fC (about 0.1 C).
     - hold bench figure offset_lost_fc with samples. The model takes the plates' leakage into temp_error, but not this offset, which its notes list as left out.
   * - M2
     - Found by replaying the transistor conversion through the model: at fast_hot the first integrator still rings at the end of phase 1 with the front end on its plates, leaving about 2e-3 of a step against the plan's 1e-4, and the conversion deck's 20 ns step limit moves that share by up to 5e-3.
     - moderate
     - Not mended. The failure note on the ringing proposes an integrating-phase loop-gain bench with the front end in place and a damped delta-VBE branch. A closed-loop settling run of the model fits the ring (about 530 s of CPU a corner) and meets both goals on the sign-off records, but CI cannot carry its cost.
     - pending rows integrator1-settling-fast-hot and conversion-step-limit, and the two goals.
   * - M3
     - opamp_loop2 holds out and x by separate DC paths; closed through the level-shift capacitors, the second opamp's margin falls below 55 degrees on ff at 125 C.
     - low
     - Not changed; statements narrowed.
     - signoff/pending, the second opamp's gain goal.
   * - J1
     - The first opamp gave 54.62 dB at ff, 1.08 V, 125 C in fast mode (extracted), a point inside the specification's range that none of the three sign-off corners reaches.
     - serious
     - Input pair 1.5 um long, mirror 6.45/3 um and output current source 144/3 um. The short block benches now carry project rows at both supply ends and both temperature ends of every process corner, with goals of 57 dB and 58 degrees.
     - opamp_loop, rows opamp_gain_range and opamp_pm_range (24 points a corner): 57.6 dB and 67.6 degrees at the worst point; the same points for opamp_loop2, comparator, latch, clockgen and the phase-1 loop.
   * - J2
     - The first integrator rang in phase 1 at fast_hot with the front end on its plates and left about 2e-3 of a step against 1e-4, and no bench measured that loop.
     - serious
     - The nulling resistor did nothing at 3 kohm. At 26.5 um (about 14 kohm) the phase-1 margin is at least 64 degrees and every share stays below 1e-4, with little to spare at slow_cold and at ff, 1.08 V, 125 C. Q1 at 10 uA halves the plates' source resistance as well.
     - phase1_loop, row phase1_pm (both bits, both modes, every crossing); settling, rows settle1_delta_vbe, settle1_vbe and their ff, 1.08 V, 125 C copies; the model takes its first-integrator shares from the same closed-loop deck.
   * - J3
     - The second opamp's phase margin was 54.53 degrees at ss, 1.08 V, -40 C with bcs passives, and the front end's time constant 18.65 ns at ss, 1.08 V, 125 C, both kept only outside CI.
     - moderate
     - The second opamp's output reset switch is three 6 um fingers (one finger put a 6 kohm pole in the loop at the lowest reset level). Q1 runs at 10 uA and Q2 at 100 uA with Nx = 2 diodes, so the diodes' resistance halves at the same current density.
     - opamp_loop2, rows opamp2_pm_range and opamp2_gain_range (58.8 degrees at ss_cold_bcs); frontend, rows frontend_tau_slow_hot and frontend_clock_dc_slow_hot (12.8 ns and 2.6e-5); make crossings for the passives, recorded in doc/crossings.md.
   * - J4
     - The fast conversion at slow_cold kept its floating plates only 0.060 V above their summing nodes, and no row bounded it.
     - moderate
     - A project row of 0.1 V on the conversion's plate margin. Larger injection capacitors (0.67 pF) raised the slow_cold figure to 0.075 V but slowed the common mode's start-up at fast_hot past its row, so they were set back. The row is not met and is listed in signoff/pending with its runs.
     - conversion bench, row conversion_plate_margin.
   * - J5
     - The sign-off labels a deck with the extracted first integrator as a schematic run.
     - low
     - None in the project. The README and datasheet name the netlist of each figure themselves.
     - tool row signoff-netlist-label in signoff/pending.
   * - H3
     - Crossing points on every bench would have carried CI to about 250 CPU minutes.
     - serious
     - Only benches of a few seconds take all four crossing points. The settling transient starts from an operating point (about a minute) and runs at the three corners and at ff, 1.08 V, 125 C. The hold, frontend and comparator benches take only their worst points, each with its reason beside the row.
     - CI's CPU time on a clean clone, in the closing figures of the README.
