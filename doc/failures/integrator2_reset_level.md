# Second integrator reset within 0.1 V of the supply

## What the runs showed

The conversion deck, stopped at 40 us so that it covers about 40 cycles of the conversion after int_reset, was run at each corner with the first cut of the second integrator (schematic). Its reset level is read at the end of phase 1, its outputs at the end of phase 2.

| Figure | typ | slow_cold | fast_hot |
| --- | --- | --- | --- |
| reset level, highest | 1.196 V | 1.007 V | 1.289 V |
| reset level, lowest | 1.036 V | 0.873 V | 1.152 V |
| supply less the highest reset level | 0.004 V | 0.073 V | 0.031 V |
| outputs at the end of phase 2 | 0.379 to 0.659 V | 0.350 to 0.630 V | 0.349 to 0.578 V |
| vrref | 0.931 V | 0.786 V | 1.058 V |
| vcmi | 0.179 V | 0.195 V | 0.164 V |
| lowest comparator gate | -0.119 V | -0.039 V | -0.156 V |
| floating plate above the summing node | 0.314 V | 0.226 V | 0.432 V |

opamp_loop2 held its fixture at vdd - 0.3 V. Swept towards the supply (fast_hot, fast mode, schematic), its gain is 57.9 dB with the level 0.4 V below vdda, 56.9 dB at 0.3 V, 51.6 dB at 0.2 V and 36.6 dB at 0.1 V, so the bench described a level that the loop never had. At typ and 0.1 V it gives 43.4 dB.

## Cause

The second integrator resets while the first one integrates. The first integrator's outputs fall by 0.2 V to 0.6 V in that phase, and the summing node is held, so C1' dV1 passes through the level-shift capacitor and lifts the output. A fit over the cut typical run gives the level as vrref + 0.319 dV1 + 0.047 f + 0.043 V (f = 1 when the half's feedback plate fell, rms residual 0.6 mV), close to C1' / CLS = 1/3 and Cf VDD / CLS = 0.048 V for CLS = 1.5 pF. The same charge returns to vrref in every precharge, and it lifts vrref by 36 mV at typ above the 0.895 V that opamp_loop2 finds with the phases held (the bias cell feeds vrref through 60 kohm).

## Fix

The second integrator's level shift is split into CLS (3 pF, precharged between vrref and vcmi) and CLB (0.5 pF, shorted in phase 2 and joined to CLS in reset). CLB's share of the shift cancels the mean lift, so the reset level sits near vrref, and it follows the first integrator's step by 1/7 instead of 1/3. The Miller capacitor is 0.65 pF and the reset switches are twice as wide, to keep the reset loop's phase margin, and CC is 80 fF instead of 140 fF, because the outputs follow the lower reset level. opamp_loop2 and the comparator bench now sweep their fixture levels over the range that the conversions show, and the conversion bench prints the reset level (int2_reset_v, int2_reset_margin_v, int2_reset_low_v) and the comparator's lowest gate (cmp_gate_low_v).

One fast-mode conversion at each corner with the fix (conversion, schematic):

| Figure | typ | slow_cold | fast_hot |
| --- | --- | --- | --- |
| int2_reset_v | 0.881 V | 0.738 V | 0.981 V |
| int2_reset_low_v | 0.809 V | 0.677 V | 0.903 V |
| int2_reset_margin_v | 0.319 V | 0.342 V | 0.339 V |
| cmp_gate_low_v | -0.009 V | 0.074 V | -0.064 V |
| second integrator's floating plate above its summing node | 0.257 V | 0.097 V | 0.351 V |
| plate_margin_v (both integrators) | 0.191 V | 0.061 V | 0.326 V |
| ratio_error | 1.4e-4 | 3.3e-4 | 2.0e-4 |

In the cut conversion deck (schematic) vrref sits at 0.739 V and vcmi at 0.229 V at slow_cold, 1.019 V and 0.196 V at fast_hot, within 20 mV of the levels that opamp_loop2 finds with the phases held (0.750 V and 0.221 V, 1.038 V and 0.190 V). The first integrator no longer gets the lower vcmi that the second one used to cause, so its own floating plate margin in the conversion fell to 0.061 V at slow_cold (n half), from 0.100 V for the whole modulator before the change (conversion, slow_cold, schematic). That is still above the 0.043 V that the hold bench, which has no second integrator, gives at slow_cold in fast mode (hold, slow_cold, schematic).

## Attempts

1. CLS of 3.75 pF and CLB of 0.75 pF, Miller capacitor 0.65 pF, CC 60 fF (cut conversion deck, schematic). The level fell too far, to 0.643 V to 0.686 V at slow_cold and 0.876 V to 0.923 V at fast_hot, 0.39 V to 0.44 V below vdda. CLS then took 0.19 pC a cycle from vrref into vcmi in each half: vrref fell to 0.724 V and vcmi rose to 0.240 V at slow_cold, and the first integrator's floating plate margin fell from 0.18 V to 0.13 V. With the Miller capacitor left at 0.5 pF, opamp_loop2 gave 49.9 to 51.3 degrees at fast_hot in fast mode over reset levels 0.25 V to 0.45 V below vdda.
2. A bank precharged from the supplies alone (2.25 pF between vdda and ground, 2.25 pF shorted to ground), CC 80 fF (cut conversion deck, schematic). Neither reference is loaded, but the level follows VDD / 2 and was 0.63 V below vdda at fast_hot. The second integrator's outputs ran down to 0.03 V to 0.15 V there, and the loop no longer worked.
3. CLS precharged between vrref and ground with a 0.96 pF CLB (opamp_loop2, fast_hot, schematic). The off switch from the bank's low plate to ground leaks into the summing node at 125 C (21 nA and 29 nS for a switch of 1 um by 0.5 um), which put a pole near 2 kHz into the loop. The phase at 1 kHz was 50 degrees with a 3 um switch and 59 degrees with the smaller one, so the bench could not read a gain. The low plate now goes to vcmi, where the switch has no voltage across it.
