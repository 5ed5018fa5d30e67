# Corner crossings

The corners of the sign-off are typ, slow_cold (ss, 1.08 V, -40 C, passives and HBT wcs) and fast_hot (ff, 1.32 V, 125 C, bcs). The specification's ranges allow other crossings. Those of supply and temperature are now rows of the main configuration: the short block benches take `at = {vdd = [1.08, 1.32], temp = [-40, 125]}` at every process corner, and the longer ones (hold, frontend, comparator, settling) take the points where they are worst, each with its reason beside the row. CI therefore runs ss at 125 C, ff at 1.08 V and ff at -40 C on every landing.

The passives' corner against the transistors' cannot be a point of a row, because res, cap and hbt belong to the corner. `make crossings` runs each block's shortest bench at these two corners through crossings/crossings.toml, which includes the main configuration, so every row and every `at` point of it is judged there as well.

| Corner | MOS | Supply | Temperature | Resistors, capacitors, HBT |
| --- | --- | --- | --- | --- |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 125 C | wcs |

## Last run

One `make crossings` run of the circuit with the 25.5 um nulling resistor, Q1 at 10 uA and the transistor-level clock generator, with integrator1 as its extracted layout and every other block as schematic. It predates the first integrator's 0.62 pF common-mode capacitors, 0.75 pF injection capacitors and 26.5 um nulling resistor, and has not been run since. Every row holds at both corners and at every one of their points as the benches measure them. The gain goal of the second opamp (57 dB) is missed there as at the sign-off corners, and stays listed in signoff/pending.

| Figure | Worst over both corners and their points | Where |
| --- | --- | --- |
| opamp_gain, opamp_gain_range | 58.52 dB | ss_cold_bcs, 1.08 V, 125 C, fast mode |
| opamp_pm, opamp_pm_range | 66.13 degrees | ss_cold_bcs, 1.08 V, 125 C, high-resolution mode |
| phase1_pm | 64.07 degrees | ss_cold_bcs, 1.08 V, 125 C, bs = 1, high-resolution mode |
| settle1_delta_vbe, settle1_vbe | 3.9e-5, 2.5e-5 | ss_cold_bcs |
| plate_margin, plate_margin_hot | 0.219 V | ss_cold_bcs at 125 C, fast mode |
| hold_charge_lost, hold_charge_lost_low | 0.593 fC | ff_hot_wcs at 1.08 V, high-resolution mode |
| opamp2_pm, opamp2_pm_range | 58.73 degrees | ss_cold_bcs, 1.08 V, 125 C, reset level 0.45 V below vdda |
| opamp2_gain, opamp2_gain_range | 56.26 dB (goal 57 dB missed) | ss_cold_bcs, 1.08 V, 125 C, reset level 0.3 V below vdda |
| frontend_tau and its crossing rows | 12.13 ns | ss_cold_bcs, 1.08 V, 125 C, fast timing |
| frontend_clock_dc and its crossing rows | 2.4e-5 | ff_hot_wcs, 1.08 V, fast timing |
| clock_gap, clock_early_gap | 3.43 ns, 4.76 ns | ss_cold_bcs, 1.32 V, 125 C |
| clock_delay | 1.17 to 1.75 ns | both corners |
| clock_edge | 0.34 ns | ss_cold_bcs, 1.08 V, 125 C |
| clock_glitches, comparator_errors, latch_errors | 0 | every point |
| comparator_decision and its crossing rows | 1.34 ns | ss_cold_bcs, input fall 0.45 V, common level 0.55 |
| comparator_reset_kept | 0.58 | ff_hot_wcs |

The two opamp2 lines are measured as opamp_loop2 is written: out and x held at their levels by separate DC paths, not at the reset's own operating point. With the DC loop closed through the level-shift capacitors, the phase margin falls below 55 degrees on ff transistors at 125 C, fast_hot included, and the gain below 55 dB there in high-resolution mode and at the 0.3 V level in fast mode (opamp_loop2 with one inductor in series with a source of vdd - reset_drop - vcmi across CLS and CLB, at fast_hot and its 125 C points, schematic, a run outside CI). The passives' corners were not run that way.

## Misses found and mended

The crossing run before these changes had five corners and missed four rows. Each was mended and is now held in CI:

- opamp_gain was 54.62 dB at ff, 1.08 V, 125 C. The first opamp's input pair, mirror and output current source are longer (failure note on the first opamp's gain at 1.08 V), and the row opamp_gain_range holds the point (57.6 dB).
- opamp2_pm was 54.53 degrees at ss_cold_bcs at the lowest reset level, because the second opamp's PMOS reset switch lost its gate drive there. It is three fingers now (failure note on the second opamp's reset switch).
- frontend_tau was 18.65 ns at ss, 1.08 V, 125 C. The diode's own resistance set two thirds of it, and Q1 now runs at 10 uA with Nx = 2 diodes (failure note on the front end at ss and 125 C).
- The comparator bench stopped on a time step at ss_cold_bcs, on its bare clock input. The input carries 20 fF of wire load now, as in the clockgen bench (failure note on the comparator bench's clock input).

## Not run

The conversion, the temperature bench and the logic are not part of the crossings. The conversion costs about 37 CPU minutes a corner.
