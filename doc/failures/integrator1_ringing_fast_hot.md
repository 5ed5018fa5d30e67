# First integrator still ringing at the end of phase 1 at fast_hot

## What the runs showed

In CI's fast-mode conversion at fast_hot (conversion bench, integrator1 extracted), the first integrator's differential output rings after every phase-1 step. The ring has a period of about 120 ns, and each half period keeps about a fifth of the one before. In the 101st cycle of the conversion (bs = 1) y1 overshoots by 44 mV, comes back 8.5 mV past its final value and is still 1.7 mV off 45 ns before the phase ends. Averaged over the bs = 0 cycles, y1 moves by 0.27 mV between 10 ns and 2 ns before the end of phase 1 and by 1.3 mV between 40 ns and 2 ns before it, against steps of 58 mV (bs = 0) and 62 mV (bs = 1). The differential summing node follows the output by about 0.6 of its move, so the charge on C2 is not settled either. Q1's node rings with it (from 562 mV down to 441 mV and back to 523 mV). At typ the same movement dies out 20 ns before the phase ends.

The architecture's settling budget for the first integrator in fast mode is 1e-4 of a step. Fitted over the 256 cycles of each conversion record, the share left at the end of phase 1 is about 3e-3 of a ΔVBE step at fast_hot, with a further -1.5e-3 of the output's whole move from its reset level, which is an overshoot. At typ the shares are 1e-3 to 1.7e-3 of a step and 4e-4 of the move. The conversion bench allows 20 ns time steps, which makes these figures uncertain by about as much as their size. A closed-loop transient of the front end, both integrators, the comparator and the latch at fast_hot with a 5 ns maximum step still leaves 3.3e-3 of a ΔVBE step and 3.5e-3 of a VBE step (2.1e-3 and 2.2e-3 with a 2 ns limit), so the budget is missed either way.

## Cause

In phase 1 the front-end plates connect the summing node to Q1's and Q2's nodes, and those nodes are not a low impedance. Q1's node has about 6.9 kohm and 1.8 pF at fast_hot (tau_fe = 12 ns), and the ΔVBE plates (1.6 pF) are almost half of C_X. Above 1 / (2 pi tau_fe) the plates stop loading the summing node, so the feedback factor rises and the loop's crossover moves up, where the opamp has less phase margin. We have not yet measured that phase margin. The opamp_loop bench checks the phase margin in unity-gain reset, with no front end on the summing node, so it does not see this.

Short transients of the first integrator confirm it (fast_hot, fast mode, integrator1 extracted, other blocks schematic, phase 1 held for 0.6 us after a step):

| Plates driven by | Load on the outputs | Share left of a ΔVBE step | of a VBE step |
| --- | --- | --- | --- |
| 1 kohm sources, stepped 15 ns into the phase | 0.5 pF to vcmi | 2.6e-5 | 2.9e-4 |
| the front end | 0.5 pF to vcmi | 8.3e-4 | 2.8e-3 |
| the front end | second integrator, comparator and latch | 3.1e-3 | 2.6e-3 |

The first row is the model's settling run. Driving the plates from the front end raises both shares by an order of magnitude. Each share is the step's part still missing 2 ns before the normal end of phase 1, as blocks.full reads it.

## Proposed fix

The circuit is unchanged. We propose to give the opamp the phase margin it needs in the integrating phase with the front end in place:

- add an integrating-phase loop-gain bench with the front end on the plates, and hold its phase margin to the 55 degrees that the reset loop has;
- lower Q1's node impedance in phase 1, for example with a larger diode bias current or a resistor in series with each ΔVBE plate that damps the plate's branch, and check the front end's own settling (frontend bench) after the change;
- if neither is enough, lower the first opamp's unity-gain frequency at fast_hot, which the slow_cold settling budget allows only with care.

Each option must be checked with the conversion at fast_hot, where y1 must settle to the architecture's 1e-4 within phase 1.
