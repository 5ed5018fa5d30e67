# Common mode settles too late after start-up

## What the run showed

The conversion bench at typ (schematic) counted 42 modulator cycles from the end of the supply ramp until the first integrator's output common mode stayed within 10 mV of its level during the conversion (41 at slow_cold, 47 at fast_hot). The specification allows 32.

During int_reset the common mode settled near 0.465 V. When the conversion started it stepped on to 0.517 V over about 10 more cycles, after int_reset's 32 cycles had already passed.

## Cause

A debug run of the same deck to 27 us, with the references, the front-end plates and the summing nodes saved, showed (typ, schematic):

- The summing node sits about 11 mV lower in the reset phase than in the integrating phase (0.160 V against 0.171 V at typ). In reset the output is near the reset level of 0.93 V, where the output stage's load is near triode and the opamp's gain is only about 33 dB.
- In the conversion every front-end plate is driven in both phases, so that step moves about 2 pF x 11 mV of common-mode charge through the input capacitors of each half every cycle. Against the common-mode feedback's 0.5 pF this lifts the level by about 50 mV.
- In int_reset the front end's plates floated in phase 1 (p1_run low), so none of that charge moved, and the level was lower.

The reset level and vrref moved by about 20 mV over the same change. That is not enough to explain the step, and it goes the other way.

## Fix

The front end now holds its plates at their phase-2 levels through phase 1 while int_reset is high, through a new clockgen output p1_rst (the delayed phase 1 gated by the resampled int_reset) and an OR gate on the rest drive. No charge of the input reaches the integrator in int_reset, and the summing node's step moves the same common-mode charge as in the conversion. In the debug run the common mode then reaches 0.512 V in int_reset and moves by less than 4 mV when the conversion starts.

## Attempts

1. int_reset lengthened from 4 to 32 cycles, with each half's common-mode feedback seeing its own output in int_reset: 42 cycles at typ, 41 at slow_cold, 47 at fast_hot (conversion bench, schematic).
2. Front-end plates held at rest in int_reset: 28 cycles at typ and 29 at slow_cold, met; 43 at fast_hot, missed (conversion bench, schematic).

## Corrected analysis at fast_hot

The open row was first explained by an opamp gain of about 33 dB at the reset level. opamp_loop with its fixture at 0.90 V, 0.93 V and 0.96 V gives 61.0, 60.7 and 60.1 dB at typ, so the gain was not the cause. We then read the common mode of both integrators, vcmi and vrref at every phase end of a conversion at fast_hot (schematic, with the first integrator's 5 pF and the former second integrator):

- In int_reset the first integrator's common mode rose like a first-order settle with a retention of 0.88 a cycle, from 0.23 V when rst_n rose to 0.519 V when int_reset fell.
- When the conversion started it fell to 0.506 V, while the second integrator's common mode fell by 0.13 V and vcmi by 4.2 mV. vrref moved by 1 mV. The level follows vcmi with a gain of 1 + CC / 2 CA = 1.6, which accounts for 6.7 mV of the 13 mV step, and the summing node followed vcmi.
- The second integrator's feedback plates were gated by p2_run, so they stood still in int_reset and moved in the conversion. Their charge, Cf VDD on one half a cycle, has a common part that the second integrator's feedback balances by moving its common mode, and the second integrator's switched load on vcmi changed with it.

The summing node's dip (-0.31 V in the conversion at fast_hot) was not changed in this attempt, because the step above had a cause of its own.

## Attempts

1. int_reset lengthened from 4 to 32 cycles, with each half's common-mode feedback seeing its own output in int_reset: 42 cycles at typ, 41 at slow_cold, 47 at fast_hot (conversion bench, schematic).
2. Front-end plates held at rest in int_reset: 28 cycles at typ and 29 at slow_cold, met; 43 at fast_hot, missed (conversion bench, schematic).
3. The second integrator's feedback plates move on p2 through int_reset as well, where bs toggles, so its common mode and vcmi no longer step when the conversion starts. Its feedback capacitor is 30 fF (b2 / (a1 a2) near 1.2 with the first integrator's 5 pF). In a run with the first integrator's 5 pF and the former second integrator the step was 13 mV and the row gave 38 cycles at fast_hot; with both changes there is no step and the row gives 31 cycles at fast_hot (conversion bench, schematic).

What is left is the first integrator's own settle from power-up, 0.88 a cycle from about 0.3 V away, which takes about 29 cycles to come within 10 mV.
