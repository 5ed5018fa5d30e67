# Trimmed temperature error above the specification's limit at fast_hot

The temperature bench with 12 mismatch samples (schematic of bias, frontend and integrator1) gives a trimmed error with mean + 3 sigma of 2.61 C at fast_hot, against the specification's 2.5 C. It gives 2.30 C at typ and 1.96 C at slow_cold. The worst sample is 2.03 C at fast_hot. Every sample above 0.2 C has its worst point at the cold end (-40 C or -35 C), and both modes give nearly the same figure.

| Corner | Mean (C) | Sigma (C) | Mean + 3 sigma (C) | Largest sample (C) |
| --- | --- | --- | --- | --- |
| typ | 0.811 | 0.497 | 2.301 | 1.906 |
| slow_cold | 0.656 | 0.435 | 1.960 | 1.540 |
| fast_hot | 0.822 | 0.595 | 2.606 | 2.032 |

## Cause

The area factor that the kit draws for every npn13G2 instance (10 % one-sigma) dominates. A difference in area between Q1 and Q2 adds (kT/q) ln(A1/A2) to ΔVBE. That term is proportional to absolute temperature, so it scales ΔVBE by 1 + ln(A1/A2) / ln 8, about 6.8 % for one sigma of the ratio, as an error of α by about 0.48 would. The trimmed error at -40 C changes by -1.43 C to -1.47 C per unit of α, so one sigma of the area ratio moves the cold end by about 0.7 C. Q2's own area moves VBE2 by a PTAT term as well, worth up to about 0.06 C. These sensitivities come from the sweeps of the bench without mismatch at each corner (schematic), recomputed with α or ΔVBE changed.

The other sources were separated with the same bench, 12 samples each, with one class of the kit's mismatch libraries loaded at a time (scratch runs, schematic):

| Source | typ | slow_cold | fast_hot |
| --- | --- | --- | --- |
| npn13G2 draws alone, mean + 3 sigma | 1.86 C | 1.37 C | 2.09 C |
| MOS draws alone (current cells, bias), sigma | 0.018 C | 0.013 C | 0.022 C |
| cap_cmim draws alone, sigma | 0.006 C | 0.004 C | 0.006 C |
| rppd draws alone, sigma | below 0.001 C | below 0.001 C | below 0.001 C |
| curvature, no mismatch, trimmed and judged at 1.2 V | 0.247 C | 0.169 C | 0.332 C |
| no mismatch, judged at the corner's supply | 0.247 C | 0.123 C | 0.390 C |
| leakage estimate, change of mean + 3 sigma | below 0.001 C | below 0.001 C | 0.001 C |

The samples with the npn draws alone are different samples from those with every draw, because the draws follow one another. Their spread is that of 12 samples, and the full set happens to hold one sample (seed 9) about 2.5 sigma out in the area ratio.

## Fix

Each diode is now four npn13G2 instances in parallel, which halves the draw of the area ratio. The lower current density a device moved the best α, so p went from 8 to 10 and the VBE capacitor to 1.03 units (α = 6.8), as the front-end notes describe (Diode matching). The temperature bench then gives mean + 3 sigma of 1.75 C at typ, 1.46 C at slow_cold and 1.90 C at fast_hot (12 samples, integrator1 extracted).
