# Operating point of the model's loops deck on mismatch samples

## What the run showed

The temperature bench at slow_cold with 12 mismatch samples (signoff sim, integrator1 extracted) stopped on 4 of them: ngspice timed out after 600 s on the model's loops deck (benches/model_loops.sp). Its log ends with "source stepping failed" and "Transient op started". The nominal corners and the other 32 samples ran.

## Cause

The deck skipped Newton iterations and gmin stepping and went straight to source stepping in one step, to save time on the operating point that every AC run repeats. On those samples source stepping did not converge, and ngspice's last resort, a transient operating point, did not finish.

## Fix

The deck now skips only the plain Newton iterations and starts with dynamic gmin stepping. The four samples converged in 12 s to 16 s of CPU each (the loops deck alone, slow_cold samples 1, 3, 7 and 9).
