# Comparator reset switch conducting below ground

## What the run showed

The reset_switch bench at fast_hot (schematic) gave the single 0.5 um by 0.13 um gate reset switch of the comparator 74 nA of channel current and 1.84 uS with its gate node at -0.16 V. Over the 250 ns of a fast-mode phase 2 that conductance on the gate's 233 fF keeps only 0.14 of the difference between the two gates. The junction carried 2.1 pA at that level, so nearly all of the current was the channel's.

## Cause

In phase 2 the switch has its gate at ground and vcmi on its far side. Once the comparator's gate node falls below ground, that node becomes the switch's source, the switch sees a positive gate-source voltage and conducts in weak inversion. At 125 C on ff MOS the current at -0.16 V is already 60 times the current at 0 V.

A longer switch, the first choice, makes it worse in this kit, because the sg13_lv_nmos threshold is highest at the minimum length. At fast_hot with the gate node at 0 V the operating point gives a 0.5 um wide switch a threshold of 0.352 V at 0.13 um, 0.156 V at 0.5 um, 0.122 V at 1 um and 0.102 V at 2 um. With the gate node at -0.16 V (reset_switch deck at fast_hot with the device changed, schematic):

| Switch | Channel current | Conductance |
| --- | --- | --- |
| 0.5 / 0.13 um, as drawn before | 74 nA | 1.84 uS |
| 0.5 / 0.5 um | 636 nA | 11.7 uS |
| 0.5 / 1 um | 508 nA | 8.3 uS |
| 0.5 / 2 um | 325 nA | 4.9 uS |
| 0.15 / 0.13 um | 72 nA | 1.81 uS |
| two 0.5 / 0.13 um in series | 29 nA | 0.71 uS |
| two 0.3 / 0.13 um in series | 21 nA | 0.50 uS |
| three 0.5 / 0.13 um in series | 18 nA | 0.44 uS |
| four 0.15 / 0.13 um in series | 15 nA | 0.37 uS |

A stack helps because its middle node settles below ground, which turns the inner switch's gate-source voltage negative, but the outer switch still conducts from the gate node and each further device gains less.

## Fix

Each gate is reset through two 0.3 um by 0.13 um switches in series. At -0.16 V and fast_hot they pass 21 nA and 0.50 uS, and keep 0.58 of the gate difference over a fast-mode phase 2, against 0.14 before (reset_switch, fast_hot, schematic). The narrower outer device also puts less junction on the gate node, so the gate's divider, and with it cmp_gate_low, is unchanged to within the junction's 0.06 fF. The reset_switch bench now describes the stack, and the row comparator_reset_kept holds the kept share at 0.5 or more at every corner.

No stack of kit switches removes the current, because the outer switch always has the gate node as its source. What keeps the comparator clear of it is the row cmp_gate_low, and the conversions' lowest gates (-0.026 V at fast_hot) are far above the -0.16 V of the first cut.
