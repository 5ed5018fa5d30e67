# First integrator still ringing at the end of phase 1 at fast_hot

## What the runs showed

In CI's fast-mode conversion at fast_hot (conversion bench, integrator1 extracted), the first integrator's differential output rings after every phase-1 step. The ring has a period of about 120 ns, and each half period keeps about a fifth of the one before. In the 101st cycle of the conversion (bs = 1) y1 overshoots by 44 mV, comes back 8.5 mV past its final value and is still 1.7 mV off 45 ns before the phase ends. At typ the same movement dies out 20 ns before the phase ends.

The architecture's settling budget for the first integrator in fast mode is 1e-4 of a step. The settling bench (below) gives 3.5e-3 of a ΔVBE step and 2.6e-3 of a VBE step at fast_hot on the old circuit (integrator1 extracted).

## Benches

Two benches now cover the integrating phase:

- phase1_loop holds phase 1 with the front end's diodes and switches on the plates, the second integrator in reset, the comparator and the latch, and reads the loop gain with a Tian probe between opout_p and out_p. Half p's plates sit on Q1's node for bs = 0 and on Q2's node for bs = 1, and half n is the mirror image, so the two bits cover both halves. A run takes about 4 s.
- settling runs the modulator's own loop (bias, clock generator, front end, both integrators, comparator and latch) in fast mode with a 2 ns step limit. It starts in phase 1 from an operating point with the integrators' outputs and summing nodes held at their rest levels, runs three normal cycles and then five phases 1 held 0.6 us long. Each share is the part of the step still missing 2 ns before the normal end of the phase, against the end of the long phase, grouped by the bit of that phase. The bench prints the largest of each bit. blocks.full takes the mean of each bit from the same run for the model. A run takes about 50 s of CPU.

Starting from the operating point does not move the shares. On the old circuit at fast_hot (extracted), the operating-point start gave 3.51e-3 and 2.56e-3 in 49 s of CPU, and a start from the supply ramp through 28 cycles of int_reset, as in the conversion, gave 3.53e-3 and 2.40e-3 in 252 s (parameter start_reset = 1).

## Cause

The phase-1 loop had too little phase margin, because the Miller zero did nothing.

| Corner | Phase margin, bs = 0 / bs = 1 | Crossover (MHz) |
| --- | --- | --- |
| typ | 67.0 / 61.2 | 10.1 / 9.8 |
| slow_cold | 69.1 / 62.9 | 10.5 / 10.3 |
| fast_hot | 62.8 / 57.1 | 8.8 / 8.5 |

(phase1_loop, fast mode, old circuit, integrator1 extracted)

Every phase 1 starts with both outputs slewing about 0.48 V from the reset level (1.04 V at fast_hot) to the integrating level (0.56 V), which takes about 60 ns. The differential output then settles with the small-signal loop. With 57 degrees the ring decays by about 0.17 each half period (a damping factor near 0.5), an envelope time constant of about 35 ns, so the 180 ns left after the slew leave a few 1e-3 of the step.

The nulling resistor was a 0.5/6 um rppd, about 3 kohm, while 1/gm2 of the output stage is about 2.2 kohm at fast_hot. The zero at 1 / (2 pi Cc (Rz - 1/gm2)) therefore sat well above 100 MHz and added almost no phase at the 8.5 MHz crossover. Lengthening the resistor raised the phase-1 margin at fast_hot (schematic, bs = 0 / bs = 1):

| Rz length | Phase margin (deg) | Crossover (MHz) |
| --- | --- | --- |
| 6 um (old) | 65.8 / 59.4 | 9.5 / 9.2 |
| 12 um | 73.0 / 66.2 | 9.8 / 9.4 |
| 18 um | 79.8 / 72.6 | 10.3 / 9.8 |
| 24 um | 86.0 / 78.3 | 11.1 / 10.5 |

With 18 um alone the settling bench gave 4.9e-5 and 2.3e-5 at fast_hot, -5.5e-5 and -3.4e-5 at typ and -2.9e-5 and -1.2e-5 at slow_cold (schematic).

The earlier explanation, that Q1's impedance lifts the feedback factor above the front end's pole, is not borne out. The worse bit is bs = 1, where half p's plates sit on Q2's low-impedance node.

## Fix

The nulling resistor is 26.5 um long (about 14 kohm). The gain fix of the same change (failure note on the first opamp's gain at 1.08 V) lengthened the input pair, the mirror and the output current source, and the common-mode injection capacitors grew for plate margin (failure note on the hold bench's plate margin). With the layout extracted the best length moved, and the shares do not fall smoothly with it, because what is left 2 ns before the end of the phase is a ring of about 10 MHz whose phase at that instant moves with every change:

| Rz length | fast_hot | ff, 1.08 V, 125 C |
| --- | --- | --- |
| 18 um | -2.8e-4 / -1.4e-4 | 2.3e-4 / 2.2e-4 |
| 19.5 um | -2.0e-4 / -1.1e-4 | 9.9e-5 / -1.1e-4 |
| 21 um | -1.3e-4 / -7.0e-5 | -1.0e-4 / -1.1e-4 |
| 24 um | -1.2e-5 / 1.2e-5 | -9.5e-5 / -9.2e-5 |
| 27 um | 9.1e-5 / 8.0e-5 | -7.6e-5 / -8.3e-5 |

(settling, ΔVBE share / VBE share, fast mode, integrator1 extracted)

On the schematic with the old injection capacitors, 21 um had given 2.8e-5 / 2.1e-5 at fast_hot and -4.7e-5 / -5.5e-5 at ff, 1.08 V, 125 C, and 18 um about twice that. A larger output NMOS (48/3 um) raised the gain further, but its gate capacitance slowed the recovery of the first stage after the slew and left 6.7e-4 at fast_hot (schematic), so it was dropped.

The ring after the slew, not the small-signal margin, now sets the shares. At ff, 1.08 V, 125 C they stay within 1e-4 with little margin for every length tried from 21 um to 27 um, and a further fix has to shorten the slew itself, for example by a phase-1 level closer to the reset level or a stronger pull-down of the first stage.

Once the front end's Q1 went to 10 uA and the second integrator's reset switch grew, 24 um left 1.4e-4 of a delta-VBE step at fast_hot, and the injection capacitors went back to 0.6 pF (failure note on the hold bench's plate margin). A sweep on that circuit showed that the length now pulls the two ends of the process apart (settling, delta-VBE share, fast mode, integrator1 extracted):

| Rz length | slow_cold | fast_hot | ff, 1.08 V, 125 C |
| --- | --- | --- | --- |
| 24 um | -3.0e-5 | 1.1e-4 | 9.0e-5 |
| 25.5 um | -6.2e-5 | 6.5e-5 | -3.7e-5 |
| 26 um | -7.7e-5 | 5.4e-5 | -3.9e-5 |
| 27 um | -1.2e-4 | 3.8e-5 | -4.3e-5 |
| 30 um | -3.1e-4 | 2.4e-5 | -4.5e-5 |

The rppd resistor is high on wcs passives, where the slow MOS already give the output stage a low gm, so a longer resistor moves the zero too low at slow_cold, while fast_hot wants it longer. 25.5 um keeps every share at or below 6.6e-5. A nulling device that tracks the output stage's gm would remove this pull, and is not built.

The project rows phase1_pm (55 degrees, goal 58), settle1_delta_vbe and settle1_vbe (1e-4 at the three corners) and settle1_delta_vbe_low and settle1_vbe_low (the same at ff, 1.08 V, 125 C) hold this. The extracted figures of the final circuit are in the README.
