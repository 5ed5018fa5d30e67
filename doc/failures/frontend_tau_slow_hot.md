# Front end too slow on Q1's node at ss, 1.08 V, 125 C

## What the runs showed

The frontend bench gave tau_ns of 18.63 ns and 18.65 ns at ss, 1.08 V, 125 C with wcs passives, in fast and high-resolution timing, against the 16 ns of frontend_tau (frontend, slow_cold at vdd = 1.08 and temp = 125, schematic). mu_clock_dc_abs was 4.85e-5 there, against 5e-5. At fast_hot the time constant was 13.0 ns. An earlier attempt with the four delta-VBE switches twice as wide (a single 24 um finger each) slowed fast_hot to 15.6 ns.

## Cause

The delta-VBE plate settles through its switch in series with Q1's node. Single-device decks at the corner's operating point (ngspice, kit models) give these resistances:

| Point | Q1's node, 5 uA | Switch, 12 um | Switch, one 24 um finger | Switch, 24 um in four fingers |
| --- | --- | --- | --- | --- |
| ss, 1.08 V, 125 C, wcs | 7.15 kohm | 3.23 kohm | 14.2 kohm | 1.60 kohm |
| ff, 1.08 V, 125 C, bcs | 7.15 kohm | 1.07 kohm | | 0.53 kohm |
| ff, 1.32 V, 125 C, bcs | 7.15 kohm | 1.38 kohm | | |

Q1's node is the diodes' nkT/qI with the emitter and base resistance, and does not depend on the MOS corner. The switch has its gate at ground, vbe1 near 0.54 V on its source and its body on vdda, so it runs near threshold at 125 C on ss devices and takes a third of the series resistance there. The bench's time constants fit a plate and node capacitance of about 1.8 pF at ss and 1.5 pF at ff (18.65 ns over 10.4 kohm, 13.0 ns over 8.5 kohm). Even with no switch at all the diode alone would give about 12.9 ns at ss, 125 C, so widening the switch could not leave much margin.

The wider attempt failed for another reason. The kit's PMOS model gives a single finger wider than about 14 um far less current per width (design failure note on wide single PMOS fingers), so one 24 um finger has four times the resistance of the 12 um switch.

Widening the switch in fingers does lower its resistance (48 um in eight fingers gave 15.28 ns at ss, 1.08 V, 125 C), but it leaves the diode's share in place, and its junctions on vbe1 leak 5 nA at 125 C on ss devices (against 1.3 nA for 12 um), which moved ΔVBE by 0.05 mV and mu by -1.5e-4 in the same run.

## Fix

Q1 now carries 10 uA and Q2 100 uA, so p stays 10. Each current device is two fingers of the unit device (w = 40 um, ng = 2, l = 4 um), so the ratio is still one of identical fingers and the device count is unchanged. Each diode instance has Nx = 2, which keeps the current density of every emitter and therefore VBE and ΔVBE (single-diode decks at -40 C, 27 C and 125 C agree within 4 uV), so α stays 6.8. Q1's node falls to 3.57 kohm. The switches stay 12 um.

| Figure | Before | After | Run |
| --- | --- | --- | --- |
| tau_ns, ss, 1.08 V, 125 C, fast timing | 18.63 ns | 12.78 ns | frontend, slow_cold at vdd = 1.08, temp = 125, schematic |
| mu_clock_dc_abs, same point | 4.85e-5 | 2.64e-5 | same |
| tau_ns, ff, 1.08 V, 125 C, fast timing | 12.75 ns | 7.34 ns | frontend, fast_hot at vdd = 1.08, schematic |
| tau_ns, fast_hot, fast timing | 13.0 ns | 7.69 ns | frontend, fast_hot, schematic |
| Q1's node at fast_hot | 7.15 kohm | 3.57 kohm | single-diode deck, ff, 1.32 V, 125 C, bcs |
| supply_ua, typ, fast timing | 76.7 uA | 132.7 uA | frontend, typ, schematic |

The front end draws 55 uA more. The clocked load on Q1 is now a smaller part of its current, so the clocked-to-DC difference halves as well.

The faster settling broke the bench's time constant at ss, 1.08 V, -40 C with bcs passives. The plate's tail at 50 ns into the phase fell within the solver's tolerance, its ratio to the tail at 25 ns came out negative, and the logarithm stopped the run. The bench now takes tau between 10 ns and 25 ns when the tail falls by more than 50 times between 25 ns and 50 ns, that is below about 6.4 ns.
