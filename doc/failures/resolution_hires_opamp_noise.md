# High-resolution noise of the model above the specification's 0.05 C at typ

## What the run showed

The resolution bench at typ (integrator1 extracted, other blocks as schematics) gave hires_c = 0.0523 C against the specification's 0.05 C. The clocked noise alone, taken through the decimator's noise gain, predicted 0.0548 C, so the miss was not a draw of the 200 seeds. At fast_hot the same bench gave 0.0471 C (0.0500 C predicted) and at slow_cold 0.0297 C. The resolution budget of the architecture (Die temperature sensor: architecture, section Budgets) expected about 2.1e-5 of μ (0.019 C) in high-resolution mode, and the model gave a spread of 6.1e-5.

Referred to μ, the noise added a cycle at typ in high-resolution mode was 1.72e-3 from the opamp's noise on the summing node's 4.07 pF, 4.3e-4 from kT/C of that node and 2.2e-4 from the diodes, 1.79e-3 in all. The opamp's share was the .noise of the differential summing node, 0.126 mV rms a half between 50 kHz and 9.6 MHz. In the model's loops fixture that spectrum sat near 33 nV/√Hz from 0.4 MHz to 1.6 MHz and rose to 113 nV/√Hz at 6.3 MHz (typ, fast mode).

## Cause

The estimate was wrong, not the circuit. We checked it with .noise spectra of the differential summing node, written at 20 to 100 points a decade from the loops deck (benches/model_loops.sp) with the header and netlist of the resolution bench at each corner (integrator1 extracted).

- The peak belongs to the fixture. The old estimate took the reset fixture and held its outputs at the integrating level (0.42 vdd). Its PMOS reset switch then has only about 0.5 V of gate drive. At the reset level (vdd - 0.3 V), where the circuit runs that loop, the same fixture peaks at most 38 nV/√Hz at 7.9 MHz (typ, fast) and 47 nV/√Hz at 5.1 MHz (typ, high resolution). The first integrator of the other fixture, which integrates at its own output level (feedback factor C2 / (C2 + C_X1) = 0.554), shows no peak (32 and 40 nV/√Hz below 5 MHz, typ). The opamp_loop bench, which breaks the reset loop on the extracted netlist, gave a phase margin of 63.0° (63.5°) at typ, 61.9° (63.0°) at slow_cold and 59.8° (60.6°) at fast_hot in fast (high-resolution) mode, so neither loop of the circuit lacks margin. At slow_cold the reset loop at the integrating level peaks at 226 nV/√Hz near 0.56 MHz (fast) and 345 nV/√Hz near 0.45 MHz (high resolution), against 32 and 39 nV/√Hz at its own level.
- Each sample belongs to its own loop. The charge error of a half in a cycle is C_X1 times the change of the node between the end of the reset phase and the end of the integrating phase. The end of the reset phase is set by the reset loop. It feeds back through the level-shift capacitor onto the summing node, so its feedback factor is not 1 but 0.567 at 2 MHz (typ, fast mode, read from the loops deck's 2 MHz run), and its noise bandwidth is π/2 f_u1 times that. The end of the integrating phase is set by the loop with feedback factor C2 / (C2 + C_X1), with π/2 f_u1 C2 / (C2 + C_X1). The weight of the difference of two samples T/2 apart is 4 sin²(π f T/2), applied to the mean of the two spectra. It cancels the 1/f noise below the clock and replaces the brick-wall lower limit.
- kT/C is not counted twice. Inside the loops' bands the node's density is the opamp's (32 to 40 nV/√Hz at typ, close to the input pair's and mirror's thermal noise). Above the bands the node's .noise has a floor of 3 to 6 nV/√Hz out to 1 GHz, 0.16 mV rms differential from the band's top to 3 GHz at typ in both modes. That is 3.6 times the kT/C of C_X1 (45 μV differential), so it cannot be charge on C_X1. It is the switches' noise across the sampling capacitors, which moves both plates together, and its charge is the kT/C term. The band's top therefore keeps the two apart. The kT/C term takes the whole C_X1 at both samples. In reset only about 2.5 pF of it (C_X1 at typ less 1.6 pF) is on the node, because the common-mode feedback capacitors (1.6 pF a half, from the schematic's sizes) join it only in phase 1, but those capacitors bring their own kT/C from their ground in phase 2, which the term leaves out. The two nearly cancel (2.5 + 4.07 + 1.6 pF against 2 × 4.07 pF a half at typ).

## Fix

tsensor.model.blocks now writes both phases' spectra of the first summing node, each in its own loop at its own levels and up to its own loop's noise bandwidth, and weights them by the difference of two samples (blocks.sampled_difference, blocks.x1_noise). The reset loop's feedback factor is read from the loops deck (beta1_reset). The reset sample of the opamp's noise is weighted by the whole C_X1 as well. The charge frozen at the end of the reset phase is that of the 2.5 pF then on the node, so the reset half of the opamp's share is overstated by up to (4.07 / 2.5)², and the estimate is on the safe side. Weighting it properly needs the summing node's capacitance in reset, which the capacitors deck does not read yet. The second integrator and the diodes keep their brick-wall bands.

The resolution bench (integrator1 extracted, other blocks as schematics) then gave:

| Figure | typ | slow_cold | fast_hot |
| --- | --- | --- | --- |
| hires_c (C) | 0.0369 | 0.0321 | 0.0434 |
| noise estimate through the decimator, high resolution (C) | 0.0388 | 0.0342 | 0.0464 |
| fast_c (C) | 0.0834 | 0.0762 | 0.0996 |
| sigma_x1 a half, fast (high resolution) (μV, estimate) | 86.8 (86.2) | 75.0 (74.0) | 107.1 (104.2) |

At typ in high-resolution mode the noise a cycle is now 1.26e-3 of μ, of which 1.17e-3 is the opamp's and 4.4e-4 is kT/C (blocks.full at typ, split by its noise terms). resolution_hires is met at every corner, so no change was made to the circuit. The margin at fast_hot is 13 %, and the estimate's own uncertainty is about 10 %. slow_cold rose from 0.0297 C to 0.0321 C because the old figure there took the reset loop at a level where it barely conducts, which cut its noise above 1.6 MHz.

The stretch row (0.02 C) is missed at every corner. Reaching it needs lower opamp noise or a smaller summing node, for example with smaller common-mode feedback capacitors on the summing node (about 1.6 pF of the 4.07 pF).
