# Corner crossings

The corners of the sign-off are typ, slow_cold (ss, 1.08 V, -40 C, passives and HBT wcs) and fast_hot (ff, 1.32 V, 125 C, bcs). The specification's ranges allow other crossings, so `make crossings` runs each block's shortest bench once at five more corners, through crossings/crossings.toml, which includes the main configuration and is kept outside signoff/ so that CI does not run it. Slow and cold at 1.08 V is slow_cold itself.

| Corner | MOS | Supply | Temperature | Resistors, capacitors, HBT |
| --- | --- | --- | --- | --- |
| ff_hot_low | ff | 1.08 V | 125 C | bcs |
| ss_hot | ss | 1.08 V | 125 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 125 C | wcs |

The last two put the passives against the transistors. Every figure below is from one `make crossings` run, with integrator1 as its extracted layout and every other block as schematic. The rows are those of the main configuration, judged at these corners.

## Misses

- opamp_gain: 54.62 dB at ff_hot_low in fast mode (opamp_loop, extracted), against 55 dB. The corner differs from fast_hot (55.72 dB) only in its supply, 1.08 V against 1.32 V. The output stage loses gain at the lower supply. The opamp has since been changed, and the project rows opamp_gain_range and opamp_pm_range now hold every supply and temperature crossing in CI (57.6 dB there, opamp_loop, integrator1 extracted; failure note on the first opamp's gain at 1.08 V).
- opamp2_pm: 54.53 degrees at ss_cold_bcs in fast mode with the fixture's reset level 0.45 V below vdda (opamp_loop2, schematic), against 55 degrees. The margin fell with the reset level (66.7, 63.5 and 54.5 degrees at 0.3, 0.375 and 0.45 V), because the output's PMOS reset switch loses its gate drive as the level falls. It is mended with a switch of three fingers, which gives at least 63.7 degrees at ss_cold_bcs and 58.8 degrees at its 125 C crossing (failure note on the second opamp's reset switch).
- frontend_tau: 18.63 ns and 18.65 ns at ss_hot in both timings (frontend, schematic), against 16 ns. The delta-VBE switch on vbe1 has little gate drive at 125 C on ss MOS, but the diode's own 7.15 kΩ set two thirds of the pole. Q1 now runs at 10 uA with Nx = 2 diodes, and the same point gives 12.78 ns (frontend, slow_cold at vdd = 1.08 and temp = 125, fast timing, schematic). The rows frontend_tau_slow_hot and frontend_tau_fast_low keep the point in CI (design failure note on the front end at ss and 125 C).
- The comparator bench stopped on a time step at ss_cold_bcs with its input at 0.4 V and its reset level 0.45 V below vdda ("trouble with node clk_in", the bench's clock input). The circuit was still at the time of the stop, and with 20 fF on the clock input, as in the clockgen bench, the run completes with no wrong decision and a 1.321 ns decision (failure note on the comparator bench's clock input).

Each miss that is not mended is listed in signoff/pending with its figure.

## First integrator (extracted)

| Corner | Gain, fast / high-res (dB) | Phase margin, fast / high-res (deg) | Charge lost, fast / high-res (fC) | Plate margin, fast / high-res (V) |
| --- | --- | --- | --- | --- |
| ff_hot_low | 54.62 / 57.44 | 57.97 / 59.14 | 0.639 / 0.705 | 0.201 / 0.239 |
| ss_hot | 57.18 / 58.93 | 60.18 / 61.23 | 0.434 / 0.534 | 0.123 / 0.183 |
| ff_cold | 61.11 / 63.14 | 64.68 / 64.67 | 0.453 / 0.414 | 0.339 / 0.398 |
| ss_cold_bcs | 60.39 / 62.18 | 58.07 / 59.86 | 0.451 / 0.437 | 0.188 / 0.254 |
| ff_hot_wcs | 57.64 / 59.41 | 63.15 / 63.50 | 0.027 / 0.604 | 0.260 / 0.304 |

Gain and phase margin are from opamp_loop, the charge lost and plate margin from the hold bench. The charge lost stays within the project's 0.8 fC at every crossing.

## Second integrator (schematic)

Lowest gain and phase margin over both modes and the three reset levels of opamp_loop2:

| Corner | Gain (dB) | Phase margin (deg) |
| --- | --- | --- |
| ff_hot_low | 55.23 | 58.65 |
| ss_hot | 57.70 | 60.64 |
| ff_cold | 61.59 | 68.87 |
| ss_cold_bcs | 60.87 | 54.53 |
| ff_hot_wcs | 58.11 | 65.39 |

With the wider output reset switch, opamp_loop2 at ss_cold_bcs and ff_hot_wcs gives 58.11 dB to 62.63 dB and 63.7 to 68.9 degrees at the corners' own supply and temperature, and 56.26 dB to 64.09 dB and 58.8 to 77.9 degrees with the rows' supply and temperature crossings (schematic). The lowest gain is ss_cold_bcs at 125 C in fast mode, below the 57 dB goal.

## Front end and bias (schematic)

| Corner | tau_ns, fast / high-res | mu_clock_dc, fast / high-res | settle_ppm, fast | mu | supply_ua, fast |
| --- | --- | --- | --- | --- | --- |
| ff_hot_low | 12.75 / 12.79 | -3.0e-5 / -1.9e-5 | 7.4 | 0.48085 | 77.1 |
| ss_hot | 18.63 / 18.65 | -4.9e-5 / -3.3e-5 | 45.7 | 0.47373 | 76.3 |
| ff_cold | 7.03 / 7.46 | -2.5e-5 / -1.8e-5 | 4.8 | 0.28488 | 77.3 |
| ss_cold_bcs | 7.66 / 7.92 | -2.7e-5 / -2.0e-5 | 5.7 | 0.28480 | 75.4 |
| ff_hot_wcs | 15.16 / 15.22 | -4.4e-5 / -2.9e-5 | 13.9 | 0.47351 | 78.1 |

With Q1 at 10 uA (after this crossing run) the fast-mode time constant is 12.78 ns at ss_hot, 7.34 ns at ff_hot_low, 3.81 ns at ss_cold_bcs and 8.94 ns at ff_hot_wcs, and mu_clock_dc_abs is 2.6e-5, 1.5e-5, 1.4e-5 and 2.3e-5 (frontend, one run at each point, schematic). ff_cold was not rerun.

## Clocks, comparator and latch (schematic)

| Corner | Clock gap (ns) | Early gap (ns) | Delay (ns) | Slowest edge (ns) | Comparator decision (ns) | Lowest comparator gate (V) | Latch delay (ns) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ff_hot_low | 3.54 | 4.75 | 1.14 to 1.21 | 0.25 | 0.634 to 0.639 | -0.004 | 0.205 |
| ss_hot | 5.37 | 7.28 | 1.78 to 1.83 | 0.35 | 1.086 to 1.092 | 0.004 | 0.325 |
| ff_cold | 3.31 | 4.42 | 1.05 to 1.09 | 0.16 | 0.408 to 0.409 | -0.091 | 0.137 |
| ss_cold_bcs | 4.19 | 5.85 | 1.52 to 1.56 | 0.32 | 1.310 to 1.334 (three of four runs) | 0.002 | 0.324 |
| ff_hot_wcs | 4.82 | 6.30 | 1.43 to 1.47 | 0.22 | 0.446 | -0.084 | 0.151 |

The clock generator has no glitch, the comparator no wrong decision and the latch no wrong value at any crossing.

The clock generator built from transistors (84 devices) gives at ss_cold_bcs a gap of 4.15 ns, an early gap of 5.82 ns, a delay of 1.45 to 1.65 ns and a slowest edge of 0.31 ns, and at ff_hot_wcs 4.79 ns, 6.36 ns, 1.47 to 1.57 ns and 0.24 ns, with no glitch (clockgen, schematic, the modulator's loads). The supply and temperature crossings of each process corner are now rows of the main configuration.

With the stacked reset switch and the clock input's 20 fF, the comparator runs all four level pairs at ss_cold_bcs (1.307 to 1.325 ns, lowest gate 0.002 V) and ff_hot_wcs (0.446 ns, lowest gate -0.085 V) with no wrong decision, and the crossing rows' points there as well (0.408 to 1.325 ns). The latch has no wrong value at either corner's points.

## Not run

The conversion, the temperature bench and the logic are not part of the crossings. The conversion costs about 35 CPU minutes a corner.
