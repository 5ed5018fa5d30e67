# Conversion stopped in Q1 on a time step too small

## What the run showed

A typical fast-mode conversion (conversion bench, typ, integrator1 extracted, every other block schematic) with the stacked comparator reset switch and the second integrator's three-finger reset switch stopped at 148.0 us, just after the conversion's VALID, with "Timestep too small ... trouble with xmod.xfe.xq1a", the first npn13G2 instance of Q1. The same circuit at fast_hot ran to the end, and the three corners of the circuit before that change ran as well. Looser tolerances stop the deck in the same device far more often (failure note on the conversion deck's tolerances).

## Cause

Not traced to a circuit fault. Each stop falls on a phase edge, where the delta-VBE plate joins Q1's node one delta-VBE away and the solver cuts its step from the 20 ns limit to a fraction of a nanosecond. Small changes anywhere in the netlist move the solver's steps, so a stop comes and goes with unrelated edits. A report in the kit's public issue tracker ("Convergence issues in transient simulation with switched HBT devices") shows the same message on switched npn13G2 devices, gone below a 30 ns step limit.

## Fix

The conversion bench runs its deck once more with a 10 ns step limit when ngspice stops on a time step too small, and prints the limit that it used (step_limit_ns). Any other error, or a second stop, still fails the bench. The finer limit only adds time points, so a second run is at least as accurate as the first. It costs a second transient, about 30 CPU minutes, when it happens.
