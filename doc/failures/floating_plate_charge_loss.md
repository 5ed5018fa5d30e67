# Charge lost over a hold of the first integrator

## What the runs showed

The hold bench at fast_hot (schematic, C2 = 2.5 pF) lost 0.80 fC a cycle in fast mode and 1.15 fC in high-resolution mode with 0.33 V of differential state, a leak of 1.9e-3 and 2.8e-3 of the state a cycle. At typ it lost 0.53 fC and 0.48 fC. The switch on the floating plate and the holder of the T switch's middle node were the first suspects, because the summing node dips to -0.2 V when the level-shift capacitor joins it.

## Cause

The loss is the opamp's finite gain, not leakage. We read the summing nodes at the end of each phase in the same runs:

- The drop of the held state a cycle was 1.17 to 1.20 times the difference of the two summing nodes in phase 1, at typ and at fast_hot, in both modes. That is the charge C_X (x_i - x_r) that each phase change moves between C2 and the summing node's own capacitance, so the integrator leaks (C_X / C2) / A a cycle.
- A holder four times wider (2 um) on the T switch's middle node changed the loss at fast_hot from 0.8049 fC to 0.8062 fC.
- The floating plates' own leakage, fitted in the second half of each reset phase, is about 0.1 fC/us at fast_hot, 0.03 fC in a fast-mode reset phase.
- The gain that the loss implies (55 dB in fast mode, 52.6 dB in high-resolution mode at fast_hot) is below the 58.7 dB that opamp_loop gives at the reset level, because the lower half of the held state sits at 0.28 V, where the output stage's NMOS nears its knee. opamp_loop with its fixture moved to 0.3 V gives 55.1 dB.

## Fix

The opamp's gain could not be raised at a fair price. At fast_hot, a 48 um output device in place of 24 um lowered the gain by 1.5 dB (the NMOS's gds grows with its width at a fixed current), and 3 um channels in the output device and mirror gained 1 dB to 1.6 dB but cost 9 degrees of phase margin in reset (opamp_loop at fixture levels 0.35 V and 1.02 V).

C2 was doubled to 5 pF instead, with the common-mode capacitors CA and CC doubled so that int_reset settles as before, and the second integrator's feedback capacitor halved to 30 fF so that b2 / (a1 a2) keeps its value. The leak a cycle then falls with C_X / C2 and with the smaller swing, which keeps the lower half clear of the knee. The hold bench at fast_hot now loses 0.55 fC (fast mode) and 0.74 fC (high-resolution mode) at half the state, against the row's 0.8 fC derived in the design notes (Loop, leak of the first integrator), and 0.32 fC and 0.26 fC at slow_cold. The plate margin at slow_cold in fast mode rose from 0.043 V to 0.096 V, and opamp_loop's phase margin at fast_hot fell from 68.3 to 65.6 degrees.

## Mismatch

A fixed-seed run of the hold bench at fast_hot (4 samples) shows that a difference between the halves is much larger than the nominal loss. While the integrator holds a zero state, the samples drift by 0.08 fC to 1.66 fC a cycle (0.01 fC to 1.03 fC with the former 2.5 pF and single common-mode capacitors). The common-mode feedback injects CC (VDD - vcmi), about 660 fC a cycle into each half, against 175 fC of signal charge, so a 0.1 % mismatch of CC between the halves gives an offset of 0.7 fC. A constant offset is removed by the trim. The part that follows VDD is not, because the trim is made at 1.2 V.
