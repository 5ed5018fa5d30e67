# Conversion deck at looser tolerances stops in the diodes

## What the runs showed

To cut the conversion's CPU time we ran CI's conversion deck with its transient at reltol = 3e-4 instead of the configuration's 1e-4 (`option reltol=3e-4` before `tran`, same netlists, integrator1 extracted, every other block schematic). An earlier scratch run at typ had finished at 3e-4 in 1924 s of CPU against 2126 s, with a ratio error of 3.2e-4 against 2.8e-4. At the other two corners the run did not finish:

| Corner | Stopped at | Message |
| --- | --- | --- |
| slow_cold | 31.5 us (first cycles of the conversion) | Timestep too small, trouble with xmod.xfe.xq1a (Q1's first npn13G2 instance) |
| fast_hot | 10.8 us (int_reset) | Timestep too small, trouble with xmod.xfe.xq1a |

A looser charge tolerance (chgtol = 1e-13 C against the default 1e-14 C, reltol kept at 1e-4) was tried next, on the circuit with the transistor-level clock generator and Q1 at 10 uA. At typ it finished in 1285 s of CPU against 1839 s at the default (0.70x), with a ratio error of 4.6e-4 against 4.1e-4 and a model difference of 3.7e-4 in both. At slow_cold it stopped at 95.0 us ("cause unrecorded") and at fast_hot at 115.8 us (trouble with xmod.xfe.xq1a). A 25 us run at typ with trtol = 14 in place of 7 stopped at 7.0 us in Q1 as well.

## Cause

Not traced further than the message. Q1's node takes the 1.75 pF delta-VBE plate one delta-VBE away at each phase change, and only the diode pulls it back, so it is the stiffest node of the loop. The deck already raises itl4 to 100 for the same node at 1e-4. We expect that the looser tolerance accepts a larger step across that edge, after which the VBIC instance does not converge, but no run has shown this.

## Fix

None in the circuit. The conversion deck keeps the configuration's tolerances, since every looser setting that was tried stopped at one corner or more. A tolerance that passes at one corner is not taken for the deck unless it runs and keeps the figures at every corner.
