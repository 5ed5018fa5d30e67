# Conversion deck at a looser tolerance stops in the diodes

## What the runs showed

To cut the conversion's CPU time we ran CI's conversion deck with its transient at reltol = 3e-4 instead of the configuration's 1e-4 (`option reltol=3e-4` before `tran`, same netlists, integrator1 extracted, every other block schematic). An earlier scratch run at typ had finished at 3e-4 in 1924 s of CPU against 2126 s, with a ratio error of 3.2e-4 against 2.8e-4. At the other two corners the run did not finish:

| Corner | Stopped at | Message |
| --- | --- | --- |
| slow_cold | 31.5 us (first cycles of the conversion) | Timestep too small, trouble with xmod.xfe.xq1a (Q1's first npn13G2 instance) |
| fast_hot | 10.8 us (int_reset) | Timestep too small, trouble with xmod.xfe.xq1a |

## Cause

Not traced further than the message. Q1's node takes the 1.75 pF delta-VBE plate one delta-VBE away at each phase change, and only the diode pulls it back, so it is the stiffest node of the loop. The deck already raises itl4 to 100 for the same node at 1e-4. We expect that the looser tolerance accepts a larger step across that edge, after which the VBIC instance does not converge, but no run has shown this.

## Fix

None in the circuit. The conversion deck keeps the configuration's reltol = 1e-4, and the CPU time is cut elsewhere (the clock generator drawn as transistors). A tolerance that passes at one corner is not taken for the deck unless it runs and keeps the figures at every corner.
