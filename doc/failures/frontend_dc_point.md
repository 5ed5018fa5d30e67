# Front-end bench's DC point did not converge at slow_cold

## What the run showed

The frontend bench first took its DC point from an operating point after the clocked transient, with the supplies at their dc values and every phase low. At slow_cold ngspice printed "gmin stepping failed" and "source stepping failed", went on with the last iterate, and the bench printed mu_dc = 1.046 and mu_clock_dc = -0.763 (frontend, slow_cold, schematic). The row caught it as a miss, but a failed operating point must not read as a figure.

## Cause

The operating point starts from nothing, and with every plate floating and the bias cell fed by a mirror of ibias it found no solution at -40 C.

## Fix

The DC point is now the end of a second transient of 4 us from a supply ramp, with phase 2 held so that the plates rest on their diodes, as in the temperature bench's DC points. At fast_hot, with the plates floating instead, the clocked-to-DC difference read -5.8e-5 against -2.8e-5 with them at rest, so the rest position matters at the 2e-5 level and is kept the same as in the temperature bench.
