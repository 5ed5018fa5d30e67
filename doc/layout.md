# First integrator layout

The first integrator is drawn by layout/integrator1.py, a gdstk script that places IHP's PCells (generated one at a time through KLayout's Python module) and the kit's sg13g2_buf_2, and routes every net by computed coordinates. `make layout` writes build/gds/integrator1.gds and the picture below (layout/picture.py). The cell is 276.3 um wide and 341.2 um tall.

![integrator1 layout](integrator1_layout.png)

## Floorplan

The two halves are mirror images about the vertical axis, half p on the left. Every PCell of half p is placed reflected, and the capacitor pads of half n sit at the mirror image of half p's, so that each strip, stub and pad of one half has its twin at the mirror position. From the bottom up:

- The capacitor array, 10 by 9 units on a 16 um pitch, with the Miller capacitors (25.8 um) and the level-shift capacitors (4 + 4 of 22.3 um) in two columns on each side.
- A row of the twelve common-mode capacitors, half p from the axis outwards: two 15.76 um injection units on cma, two 14.4 um units from out_p on cma, two on cmc. Half n mirrors them with cmd and cmb.
- The switch row: the T switch, reset and precharge NMOS of each half, and in the middle the common-mode switches with the injection buffer on the axis.
- The PMOS row on vdda: an ntap1 beside the axis, reset and precharge PMOS, output-stage load (ng = 8, L = 3 um) and tail (ng = 3), with an ntap1 between them. The tap beside the axis keeps the reset switches within the 20 um of the latch-up rule (LU.a) of a well tie, which the longer load no longer allows from the middle tap.
- The input pairs, ABBAABBA in 7 um fingers 1.5 um long, in an NWell tied to the tail with an ntap1 at each end.
- The NMOS row: mirror loads ABBA in 3.225 um fingers 3 um long, the output device (ng = 4) and the 26.5 um rppd nulling resistor.

Every NMOS row has ptap1 cells at its ends and in the middle, and each PMOS group has one NWell rectangle over the devices and their tap, so that the nBuLay that the DRC deck grows under a wide NWell stays clear of the tap's own.

The MOS PCells draw no gate contact. The script adds a poly bar over the gate ends with one contact a finger and a Metal1 bar. Finger splits keep the schematic's total width and length (MIAP and MIBP 4 x 7 um, MLAP and MLBP 2 x 3.225 um, MCSP 4 x 6 um), and LVS merges the parallel fingers.

## Capacitor array

Rows are listed from the top. A and a are the VBE units of halves p and n (cap_cmim, w = l = 13.07 um, 1.03 units), D and d the ΔVBE units, I and i the integrating units (w = l = 12.88 um, 0.25 pF), and dots the dummies, whose plates are both tied to vssa through a TopVia1 on their own bottom plate.

| Row | Units |
| --- | --- |
| 1 | `. . . . . . . . . .` |
| 2 | `. I i I d I D i I .` |
| 3 | `. i I d D i d I i .` |
| 4 | `. I i D i D I i I .` |
| 5 | `. i I i A a i I i .` |
| 6 | `. I i I d i d i I .` |
| 7 | `. i I D i d D I i .` |
| 8 | `. I i d I D I i I .` |
| 9 | `. . . . . . . . . .` |

The 56 active places are the point image of themselves with the halves exchanged, so the integrating units of each half have their centroid on the centre, and each set of ΔVBE units lies 0.07 of a pitch off it horizontally. A single VBE unit cannot sit on the centre, so A and a take the two middle places of the middle row. No two units of one kind touch on a side.

The point symmetry also balances the couplings between neighbouring units. For every integrating unit beside a sampling unit of its own half there is one beside the other half's in the opposite direction, and an integrating unit has as many own-half sampling units above it as below it (and likewise on each diagonal), so the two kinds of neighbour are equal in every vertical direction. tests/test_layout.py checks the counts, the dummy ring, the centroids, the point symmetry and these neighbour counts.

## Routing

Each device row has a band of horizontal Metal2 tracks below it, crossed by Metal1 stubs from the sources and drains, and one above it for the gates. Each capacitor row has a band of Metal4 tracks below it, crossed by Metal5 stubs from the bottom plates and from a pad under each top plate, which leaves on a TopMetal1 tab. Stubs end at their own track. A net that spans bands gets one vertical Metal3 trunk, the trunks of twin nets are mirrored about the axis, and each clock gets two mirrored trunks and tracks that span the axis evenly. Tracks are packed by the left-edge rule, a net and its twin share a track where they can, and the script draws the layout twice so that every band is exactly as tall as its tracks. Every array band has the height of the tallest one, so that the stubs of units in point-image rows have equal lengths.

The summing nodes, the T switches' middle nodes and the common-mode nodes (the quiet nodes) join in phase 1 and are driven in reset. A coupling from one of them to an output or a floating plate of its own half loses C/C2 of the state every cycle, and the same coupling to the other half's gains it back, as the failure note "Charge lost and offset through couplings in the 5 pF layout" shows. Whatever a quiet node of one half sees that its twin does not becomes an offset. The routing therefore keeps these couplings small and equal:

- The trunks of x_p, x_n and cma to cmd run between two vssa trunks.
- In every band the quiet nodes take the first tracks, each twin pair between two vssa tracks. The other nets follow, and the floating plates take the top tracks, two free tracks higher.
- Trunks of the summing nodes keep three free slots (3.6 um) from the clocks, outputs, common-mode nodes and floating plates, those of the common-mode nodes from the clocks and outputs, and those of the floating plates from the clocks, common-mode nodes and input plates.

Ports are labelled on their trunks (Metal3, 30/25), vssa on a ptap1 and vdda on an ntap1 (Metal1, 8/25). Each NWell's tap carries the name of its net, and b_p and b_n are labelled too, so benches can probe them.

## Verification

`signoff run signoff/integrator1.toml` (kind analog) runs the kit's KLayout DRC, Magic's extraction with netgen's match, capacitance extraction and the loop bench benches/integrator1_loop.sp on the extracted netlist. That bench instantiates only the integrator, a bias unit (a 6/1 PMOS diode on a 5 uA source, 2.5 uA in high-resolution mode) and references through 1 kΩ, with the second integrator's input capacitors as load.

| Check | Result |
| --- | --- |
| DRC | no violation (density and antenna rules are not run) |
| LVS | 82 devices (after merging parallel fingers) and 22 ports match |
| Area (integrator1.area_um2) | 103707 um² (276.3 x 375.4 um) |
| Wiring capacitance (integrator1.wiring_fF) | 2013 fF |
| Planted fault (the VBE unit of half p on x_n) | caught by LVS |

Couplings of the sensitive nets, from an extraction of the layout before the opamp's channels and nulling resistor changed (not taken again since):

| Net | Total | To vssa | To the floating plates (own, other) | To the outputs (own, other) | To the clocks |
| --- | --- | --- | --- | --- | --- |
| x_p | 128.1 fF | 84.7 fF | 4.50 fF, 4.84 fF | 1.18 fF, 1.19 fF | 0.76 fF |
| x_n | 128.2 fF | 84.8 fF | 5.06 fF, 4.31 fF | 1.29 fF, 1.09 fF | 0.76 fF |
| b_p | 185.5 fF | 65.6 fF | 63.7 fF to b_n | 30.3 fF, 5.8 fF | 0.80 fF |
| b_n | 183.3 fF | 64.6 fF | 63.7 fF to b_p | 30.3 fF, 3.8 fF | 0.80 fF |

The summing nodes see 9.2 fF of their own ΔVBE plate, 1.4 fF of their own VBE plate and 7.6 fF of each other. Summed over both halves, the quiet nodes' couplings to their own half's outputs and plates exceed those to the other half's by 2.72 fF, of which 1.09 fF lies inside the two MSB devices, between strips 0.5 um apart.

The loop bench of this configuration gives, on the layout as it stands, 61.9 dB and 62.9 dB of gain and 75.5 and 73.0 degrees of phase margin at typ (fast and high-resolution mode), 62.5 dB, 63.6 dB, 73.9 and 75.4 degrees at slow_cold, and 59.3 dB, 60.4 dB, 68.7 and 66.3 degrees at fast_hot (loop, extracted, `signoff run signoff/integrator1.toml`).

The three comparisons below, of the extracted netlist against the schematic, were run on the layout before the opamp's channels and nulling resistor changed and have not been taken again.

Opamp in unity-gain reset, loop bench:

| Corner | Gain, fast mode | Gain, high resolution | Phase margin, fast mode | Phase margin, high resolution |
| --- | --- | --- | --- | --- |
| typ, extracted | 59.9 dB | 61.5 dB | 59.6 deg | 61.1 deg |
| typ, schematic | 60.6 dB | 62.3 dB | 66.0 deg | 67.8 deg |
| slow_cold, extracted | 60.7 dB | 62.4 dB | 58.8 deg | 60.8 deg |
| slow_cold, schematic | 61.4 dB | 63.1 dB | 65.3 deg | 67.6 deg |
| fast_hot, extracted | 56.5 dB | 59.0 dB | 56.0 deg | 58.1 deg |
| fast_hot, schematic | 57.4 dB | 59.6 dB | 61.9 deg | 64.4 deg |

At fast_hot in fast mode the phase margin is 1 degree above the row. A copy of the schematic with the layout's NMOS fingers (MCSP as four 6 um devices, MLAP and MLBP as two 2.15 um devices each) gives the extracted gain exactly (59.9 dB at typ, 56.5 dB at fast_hot) and 59.3 deg of phase margin at fast_hot (loop, schematic copy), so the fingers cost 2.6 deg and the wiring the remaining 3.3 deg. The extracted netlist with every wiring capacitance removed gives 59.5 deg, and with only its couplings to vssa 57.2 deg (loop, fast_hot, fast mode, hand-edited copies).

In the models configuration integrator1 carries its layout, so opamp_loop, hold and the conversion simulate the extracted netlist with the other blocks as schematics. The planted level-shift fault of that configuration therefore makes its slip in the layout script as well as in the schematic. The hold bench at typ on the extracted netlist of a copy with that patch gives a plate margin of -0.059 V and -0.061 V, so plate_margin catches it.

opamp_loop, extracted integrator1, against the same bench with every block as schematic:

| Corner | Gain, extracted | Gain, schematic | Phase margin, extracted | Phase margin, schematic |
| --- | --- | --- | --- | --- |
| typ, fast mode | 59.9 dB | 60.7 dB | 62.9 deg | 69.5 deg |
| typ, high resolution | 61.6 dB | 62.3 dB | 63.4 deg | 70.3 deg |
| slow_cold, fast mode | 61.0 dB | 61.7 dB | 61.8 deg | 68.4 deg |
| slow_cold, high resolution | 62.6 dB | 63.2 dB | 62.9 deg | 69.8 deg |
| fast_hot, fast mode | 55.7 dB | 56.8 dB | 59.7 deg | 65.8 deg |
| fast_hot, high resolution | 58.7 dB | 59.3 dB | 60.5 deg | 66.9 deg |

hold, extracted integrator1 against the schematic:

| Corner | charge_lost_fc, fast mode | charge_lost_fc, high resolution | offset_lost_fc, fast, high resolution | plate_margin_v, fast, high resolution |
| --- | --- | --- | --- | --- |
| typ, extracted | 0.602 | 0.448 | 0.043, 0.039 | 0.259, 0.294 |
| typ, schematic | 0.341 | 0.294 | 0.004, 0.003 | 0.284, 0.311 |
| slow_cold, extracted | 0.505 | 0.400 | 0.042, 0.038 | 0.092, 0.194 |
| slow_cold, schematic | 0.309 | 0.262 | 0.008, 0.006 | 0.100, 0.208 |
| fast_hot, extracted | 0.341 | 0.664 | 0.049, 0.048 | 0.298, 0.366 |
| fast_hot, schematic | 0.598 | 0.736 | 0.006, 0.009 | 0.324, 0.391 |

Every figure is within the 0.8 fC row. At typ the extracted netlist loses 0.26 fC more than the schematic in fast mode. Hand-edited copies of it (hold, typ, fast mode) lose 0.491 fC without the quiet nodes' couplings to the outputs and plates and 0.409 fC with only the couplings to vssa, so about 0.11 fC comes from those couplings, 0.08 fC from the other couplings and 0.07 fC from the extracted devices and their ground capacitance. At fast_hot the extracted devices lose less than the schematic's instead. The offset is a drift of the differential state a cycle while the integrator holds zero, It is nearly the same at the three corners (0.038 fC to 0.049 fC), and a third of the 0.16 fC which, if it grew with temperature, would use the whole leakage allowance (design notes, leak of the first integrator).
