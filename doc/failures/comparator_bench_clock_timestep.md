# Comparator bench stopped on its clock input

## What the run showed

At ss_cold_bcs (ss, 1.08 V, -40 C, bcs passives) the comparator bench with common = 0.4 V and reset_drop = 0.45 V stopped at 5.456 us with "Timestep too small ... trouble with node clk_in" (comparator, ss_cold_bcs, schematic). The other three level pairs at that corner ran with no wrong decision.

## Cause

clk_in is the bench's own clock input, the node between the 1 kohm source resistor and the kit buffer that makes mod_clk. Its only capacitance was that buffer's input gate. A rerun of the stopped deck that saved every node of the comparator, the latch and the clock path showed the circuit still at the time of the stop. mod_clk had fallen 6 ns before, q, qb and bs had settled, lat_en had been high for 4 ns and the gates sat at 0.198 V. Nothing in the circuit was switching, so the solver failed on the nearly bare node and not on a fault of the comparator.

## Fix

The bench places 20 fF from clk_in to ground, the same wire load that the clockgen bench carries beside its 1 kohm. The stopped deck then ran to the end with no wrong decision and a 1 mV decision time of 1.315 ns, within the 1.310 to 1.334 ns of the other three level pairs (comparator, ss_cold_bcs, schematic, single reset switch). With the stacked reset switch of the comparator the same point gives 1.321 ns and no wrong decision (comparator, ss_cold_bcs, schematic).
