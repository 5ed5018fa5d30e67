# Second opamp's phase margin lost in its reset switch

## What the run showed

At ss_cold_bcs (ss, 1.08 V, -40 C, bcs passives) opamp_loop2 gave 54.53 degrees of phase margin in fast mode with its reset level 0.45 V below vdda, against 55 degrees. The margin fell with the reset level, 66.7, 63.5 and 54.5 degrees at 0.3, 0.375 and 0.45 V, while the gain stayed at 60.9 to 61.1 dB and the unity-gain frequency moved only from 20.4 to 18.3 MHz (opamp_loop2, ss_cold_bcs, schematic).

## Cause

In reset the loop closes from the output through the PMOS switch XMRHP, the level-shift bank (3.5 pF) and the NMOS switch XMRLP into the summing node (about 0.65 pF). XMRHP has its gate at ground and both sides at the reset level, so its gate drive falls with that level. At ss and -40 C its threshold is 0.58 V to 0.60 V, and the operating point of the failing run gives it 0.84 mS, 0.46 mS and 0.17 mS at 0.3, 0.375 and 0.45 V below the supply, that is 1.2, 2.2 and 6.0 kohm, with 30 mV of gate overdrive left at 0.45 V. The summing-node switch stays at 2.2 mS. With the bank in series with the summing node (about 0.55 pF) the switch makes a pole in the feedback path at 240, 130 and 48 MHz. At the 18 to 20 MHz crossover these cost about 4, 8 and 20 degrees, which roughly follows the measured fall of 3.2 and 9.0 degrees between the levels. The bcs capacitors make it worse, because a smaller Miller capacitor raises the crossover.

## Fix

XMRHP and XMRHN are three 6 um fingers (18 um) instead of one. The finger width is kept, because the kit's PMOS model gives a single wide finger far less current per width (a single 24 um finger gave 26 degrees at the failing point, four 6 um fingers 64.9 degrees). Widths tried at the failing point (ss_cold_bcs, fast mode, 0.45 V, schematic):

| Output reset switch | Phase margin | Unity-gain frequency |
| --- | --- | --- |
| 6 um, one finger, as drawn before | 54.5 deg | 18.3 MHz |
| 12 um, two fingers | 61.1 deg | 19.4 MHz |
| 16 um, two fingers | 63.0 deg | 19.7 MHz |
| 18 um, three fingers | 63.6 deg | 19.7 MHz |
| 24 um, four fingers | 64.9 deg | 19.9 MHz |

CLB's own switch stays at 1.5 um, because a wider one lowered the margin (64.5 against 64.9 degrees with 24 um on the output). With the fix the rows opamp2_pm and opamp2_pm_range hold at least 58 degrees at every point of the three corners and of both passives crossings, as opamp_loop2 measures them, with out and x held at their levels by separate DC paths; with the DC loop closed through the level-shift capacitors the margin is below 55 degrees on ff transistors at 125 C (figures in the design notes).
