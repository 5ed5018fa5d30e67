# Front end and bias

The front end forms VBE and ΔVBE from two npn13G2 diodes, each built from four instances (Nx = 2, collector and base joined, emitter and substrate on vssa, self-heating off) in parallel. Q1 is fed by one PMOS current device of 10 uA and Q2 by ten, so p = 10. Its four plate outputs drive the sampling capacitors of the first integrator, C = 0.257 pF (1.03 units) on the VBE plates and 1.75 pF (seven 0.25 pF units) on the ΔVBE plates, so α = 6.8. The bias cell mirrors the external 5 uA into the unit currents of the front end and the opamps, and makes the two references vcmi and vrref.

## Front end

- Each current device is two fingers (w = 40 um, ng = 2, l = 4 um) of the unit device that forms vbp_fe in the bias cell, w = 20 um and l = 4 um at gm/ID 11 at typ, so every device carries 10 uA. Q2's devices keep 0.265 V at slow_cold, and the long channel holds the ratio (Q2's collector current is 9.96 times Q1's there, 9.98 at typ).
- Switches to vbe1 and vbe2 are PMOS with their bodies on vdda. Those of the ΔVBE plates are 12 um wide, 1.4 kΩ at fast_hot and 3.2 kΩ at ss, 1.08 V, 125 C. Those of the VBE plates are 4 um wide. Switches to vssa are 1 um NMOS.
- The gates are driven by kit cells on vdda (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_or2_1, sg13g2_a21oi_1) from p1_run, p1_rst, p2 and bs. The rest positions are taken in phase 2 and, through int_reset, in phase 1 as well (p1_rst, the delayed phase 1 while int_reset is high).

| Plate | Phase 2 | Phase 1, bs = 1 | Phase 1, bs = 0 |
| --- | --- | --- | --- |
| pl_vbe_p | vssa | vbe2 | vssa |
| pl_vbe_n | vbe2 | vssa | vbe2 |
| pl_dvbe_p | vbe2 | vbe2 | vbe1 |
| pl_dvbe_n | vbe1 | vbe1 | vbe2 |

In int_reset every plate stays at its phase-2 level through phase 1, so no charge of the input reaches the first integrator, and the summing node's step between phases moves the same charge through the input capacitors as in the conversion. Every plate floats while p1_run, p1_rst and p2 are all low. bs must not change while p1_run is high. It may change at any time in phase 2 or in the gap, because no switch then depends on it.

The ΔVBE capacitor lands on Q1's node one ΔVBE away, and the node returns through the diode's resistance nkT/qI and the switch in series. Q1's node is 3.57 kΩ at 125 C, and with the switch the time constant reaches 7.9 ns at fast_hot and 12.8 ns at ss, 1.08 V, 125 C, against the 16 ns allowed.

Q1 runs at 10 uA for this reason. At 5 uA the node was 7.15 kΩ and the diode alone gave about 12.9 ns at ss, 1.08 V, 125 C, where the switch has little gate drive, and the front end missed the row there at 18.65 ns (design failure note on the front end at ss and 125 C). Nx = 2 keeps each emitter's current density, so VBE and ΔVBE are those of the 5 uA front end and α stays 6.8. Wider switches were no remedy: in the kit's model a single finger above about 14 um is far weaker per width, and a fingered switch leaves the diode's share and leaks more at 125 C.

### Diode matching

The kit draws an area factor of 10 % one-sigma for every npn13G2 instance, whatever its Nx, and the draws of separate instances are independent (a deck that prints each instance's area, 96 draws over 12 seeds, sigma 0.108). A difference in area between the diodes adds (kT/q) ln(A1/A2) to ΔVBE, which the two-point trim cannot remove, and with one instance a diode it gave a trimmed error of mean + 3 sigma 2.61 C at fast_hot (temperature bench, 12 samples, schematic), above the specification's 2.5 C.

We build each diode from four instances, which halves the draw of the area ratio. The other way, swapping the roles of Q1 and Q2 at the middle of each conversion, would cancel the draw to first order, but it needs a new logic output, steering switches on the current cells and the plates, and checks that a stuck swap cannot pass, since at nominal a working and a stuck swap give the same conversion. Four instances were enough to bring the row inside its limit with more than 0.5 C of margin, so the swap waits until the whole specification is built.

The four instances lowered each device's current density by four, and VBE by about 36 mV. With p = 8 and α = 7 that raised the nominal trimmed error from 0.25 C to 1.14 C at typ, because the best α moved to 7.56 to 7.82. p = 10 brings the best α to 6.68 to 6.93 over the three corners (p = 9 was worse, 0.46 C at typ and 0.61 C at fast_hot), and a VBE capacitor of 1.03 units sets α = 6.8. The change had one reviewer's reading against the specification before it was kept (see the design review table).

Over most of the range the diodes now sit below 0.65 V, the lower end of the VBE range that the npn13G2 card is fitted for (Q1 from about 45 C, Q2 from about 100 C), so the curvature figures rest on the card's extrapolation there. The instances are drawn in common centroid once the front end is drawn; until then only their independent draws, not a gradient, are simulated.

### Temperature bench

The temperature bench (benches/temperature.py) gives the row temp_error. It lists bias, frontend and integrator1 and runs one ngspice deck for each mismatch sample, so that every figure of a sample comes from one draw:

- two AC points at 1 MHz, with the VBE plates and then the ΔVBE plates of integrator1 driven, that read the capacitor ratio α from the currents arriving at the summing nodes, so that the plates' own capacitance to ground does not count (it raised α to 7.20 on the extracted layout when the current into the plates was read);
- DC sweeps of VBE2 and ΔVBE from -40 C to 125 C in 5 C steps, with phase 2 held so that the plates rest on their diodes, at 1.2 V and at the corner's supply, in both modes;
- the current leaving each floating plate of integrator1 at its reset level, as an operating-point estimate of the plates' leakage.

μ follows from the ideal charge balance, α ΔVBE / (VBE2 + α ΔVBE), plus the shift of the leakage estimate (design notes, Loop). Each mode is trimmed with a straight line of T against μ through 25 C and 105 C at 1.2 V, and the error is judged at the corner's supply. temperature.error_c is the worst error of the sample over temperature and both modes. The model of the modulator is not built yet, so the figure leaves out finite gain, settling and the offset of the common-mode feedback's mismatch (design failure note on the first integrator's hold).

No clocked run is inside this bench. A clocked front end differs from its DC point by a nearly constant amount, which the trim removes, and the frontend bench holds that difference to 5e-5 in μ at every corner in both modes' timing (row frontend_clock_dc). A sample costs 2.4 s to 3.9 s of CPU.

| Corner | Errors of seeds 1 to 12 (C) | Mean | Sigma | Mean + 3 sigma | Nominal |
| --- | --- | --- | --- | --- | --- |
| typ | 0.55 1.65 0.10 0.35 0.28 0.72 0.44 0.06 0.05 0.19 0.21 0.57 | 0.43 | 0.44 | 1.75 | 0.19 |
| slow_cold | 0.81 1.36 0.40 0.10 0.16 0.44 0.16 0.36 0.32 0.23 0.24 0.28 | 0.40 | 0.35 | 1.46 | 0.24 |
| fast_hot | 0.44 1.81 0.16 0.50 0.43 0.88 0.55 0.18 0.20 0.30 0.35 0.74 | 0.54 | 0.45 | 1.90 | 0.34 |

These are temperature bench runs with integrator1 as its extracted layout and bias and frontend as schematics, 12 samples at each corner. The drawn α of the samples lies between 6.793 and 6.807 (6.801 nominal). Seed 2 draws an area ratio about 3.8 sigma out and sets most of the spread. The limit is 2.5 C, met at every corner, and the stretch row's 1.5 C is met at slow_cold only.

## Bias

ibias enters a diode of two NMOS units. Every NMOS unit is a self-cascode pair of 2.5 uA, a lower device (w = 1.4 um, l = 4 um) at gm/ID 9 and a wide upper one (w = 16 um, l = 2 um) in weak inversion. The pair holds its current to about 2 % over the drain voltages that the sinks see.

| Output | Made by | Current from vdda |
| --- | --- | --- |
| vbp_fe | diode of the front-end unit on two NMOS units, 2 pF to vdda | 5 uA |
| vbp_op | diode of the opamp unit (w = 6 um, l = 1 um) on two NMOS units, 2 pF to vdda | 5 uA, or 2.5 uA when mode_q = 1 |
| vcmi | front-end unit into 40 kΩ of rppd to vssa, 20 pF to vssa | 5 uA |
| vrref | 60 kΩ of rppd from vdda into two NMOS units, 10 pF to vdda | 5 uA |

- The cell draws 20 uA from vdda against a budget of 30 uA.
- vcmi and vrref rest on a resistor and a copy of ibias, so they spread with rppd (±10 % between res_bcs and res_wcs, and 170 ppm/K).
- mode_q passes through sg13g2_inv_1 to an NMOS switch in series with the second sink of vbp_op. It cuts that sink off in high-resolution mode.
- The decoupling of vrref goes to vdda, so the level follows supply steps.
- After power-up vcmi settles with 40 kΩ and 20 pF (0.8 us) and vrref with 60 kΩ and 10 pF (0.6 us).

The cell has no start-up circuit because it is not self-biased. Its only reference is ibias, which comes from outside.

## Bench

The frontend bench (benches/frontend.sp) runs both cells on their schematics. ibias is 5 uA in parallel with 10 MΩ from a bench supply that ramps with vdda over 1 us. p1_run and p2 come through sg13g2_buf_2 as non-overlapping phases of 245 ns with 5 ns gaps, and bs follows the pattern 0 1 1 0 0 1 through sg13g2_buf_1, changing in the middle of phase 2. With hires = 1 the phases are 995 ns and mode_q is high.

- Each plate drives cap_cmim as in the first integrator (1.03 units for C, seven units for αC) into a summing node held at 0.2 V by 100 pF and 10 kΩ.
- Four 3 pF cap_cmim stand for the level-shift capacitors. Kit switches move them between vrref and vcmi and a reset side that follows the references by 67 mV and 3 mV, with the sign of bs and opposite in the two halves of each integrator.
- One repeat of the opamp unit, with its drain at 0.6 V, reads the current on vbp_op.

The bench runs 18 cycles of settling and measures over the next 12. Phase ends are sampled 0.5 ns before the phase source falls. A second transient of 4 us then holds phase 2, so that the plates rest on their diodes as in the temperature bench, and gives the DC point. An operating point alone did not converge at slow_cold.

| Figure | Definition |
| --- | --- |
| vbe2_v | mean of vbe2 at the phase ends |
| dvbe_mv | mean of vbe2 - vbe1 at the phase ends |
| mu | 6.8 ΔVBE / (VBE2 + 6.8 ΔVBE) from those means |
| mu_dc, mu_clock_dc | the same at the end of the DC transient, and mu less mu_dc |
| current_ratio | Q2's collector current over Q1's at the phase ends |
| settle_ppm | worst movement of pl_dvbe_p over the last 50 ns of phase 1 in bs = 0 cycles, per ΔVBE |
| settle_n_ppm | the same for pl_dvbe_n over phase 2 after those cycles |
| tau_ns | worst time constant of the two plates, from their tail between 25 ns and 50 ns into the phase, or between 10 ns and 25 ns when the tail falls more than 50 times in the first window (below about 6.4 ns) |
| supply_ua | mean current from vdda of the two cells |
| vcmi_v, vrref_margin_v | means of vcmi and of vdda - vrref |
| vcmi_ripple_mv, vrref_ripple_mv | their peak-to-peak values |
| opamp_unit_ua | current of one opamp unit |

The movement over the last 50 ns bounds the residue while the time constant stays under 72 ns.

## Results

Bench frontend on the schematics of bias and frontend, fast-mode timing and high-resolution timing (hires = 1).

| Figure | typ | typ, hires | slow_cold | slow_cold, hires | fast_hot | fast_hot, hires | Allowed |
| --- | --- | --- | --- | --- | --- | --- | --- |
| vbe2_v | 0.7331 | 0.7331 | 0.8148 | 0.8148 | 0.6057 | 0.6057 | |
| dvbe_mv | 61.33 | 61.33 | 47.26 | 47.27 | 82.48 | 82.48 | |
| mu | 0.36259 | 0.36260 | 0.28286 | 0.28287 | 0.48080 | 0.48081 | |
| mu_clock_dc | -1.8e-5 | -1.3e-5 | -2.1e-5 | -1.6e-5 | -1.5e-5 | -1.0e-5 | 5e-5 |
| current_ratio | 9.978 | 9.978 | 9.958 | 9.959 | 9.981 | 9.981 | |
| settle_ppm | 4.9 | 2.8 | 5.4 | 3.0 | 4.9 | 2.8 | 100 |
| tau_ns | 5.7 | 6.8 | 4.7 | 7.2 | 7.7 | 7.9 | 16 |
| supply_ua | 132.7 | 129.9 | 130.1 | 127.3 | 135.0 | 132.3 | |

The rows frontend_tau_slow_hot and frontend_clock_dc_slow_hot take slow_cold at 1.08 V and 125 C, and frontend_tau_fast_low and frontend_clock_dc_fast_low take fast_hot at 1.08 V, both in fast-mode timing, where the crossings showed the front end slowest and its clocked-to-DC difference largest.

| Point, fast timing | tau_ns | mu_clock_dc | settle_ppm | mu |
| --- | --- | --- | --- | --- |
| slow_cold at 1.08 V, 125 C | 12.78 | -2.6e-5 | 11.4 | 0.47377 |
| fast_hot at 1.08 V | 7.34 | -1.5e-5 | 4.6 | 0.48090 |
| typ at 1.08 V, 125 C | 9.21 | -2.0e-5 | 6.8 | 0.47781 |

The clocked μ sits 1e-5 to 2.6e-5 below the DC point in both timings, half of what it was with Q1 at 5 uA, so it does not follow the clock rate. Q1's node settles completely within each phase, so the voltage sampled at the phase end does not depend on the charge that the plates moved earlier. With the plates floating in place of resting on the diodes, the DC point moved by about 2e-5 at fast_hot, so a part of the difference is the plates' own connection to the diodes. Against the 5 uA front end, μ moved by 1e-5 or less at the three corners.

## Not run

- Mismatch samples of the frontend bench (the temperature bench runs the cells with mismatch as DC points).
- The real integrators as loads. Their level-shift capacitors are stood in for as described above.
