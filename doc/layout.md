# First integrator layout

The first integrator is drawn by layout/integrator1.py, a gdstk script that places IHP's PCells (generated one at a time through KLayout's Python module) and the kit's sg13g2_buf_2, and routes every net by computed coordinates. `make layout` writes build/gds/integrator1.gds and the picture below (layout/picture.py). The cell is 244.3 um wide and 287.9 um tall.

![integrator1 layout](integrator1_layout.png)

## Floorplan

The two opamp halves are mirror images about the vertical axis, half p on the left. From the bottom up:

- A row of the six common-mode capacitors (cma and cmd with their 14.1 um injection capacitors nearest the axis, then the 12.88 um units from out_p and out_n).
- The capacitor array, 8 by 8 units of 0.25 pF (cap_cmim, w = l = 12.88 um) on a 16 um pitch, with the Miller capacitors (25.8 um) and the level-shift capacitors (4 + 4 of 22.3 um) in two columns on each side.
- The switch row: the T switch, reset and precharge NMOS of each half, and in the middle the common-mode switches with the injection buffer on the axis.
- The PMOS row on vdda: reset and precharge PMOS, output-stage load (ng = 8) and tail (ng = 3), with an ntap1 between them.
- The input pairs, ABBAABBA in 7 um fingers, in an NWell tied to the tail with an ntap1 at each end.
- The NMOS row: mirror loads ABBA in 2.15 um fingers, the output device (ng = 4) and the rppd nulling resistor.

Every NMOS row has ptap1 cells at its ends and in the middle, and each PMOS group has one NWell rectangle over the devices and their tap, so that the nBuLay that the DRC deck grows under a wide NWell stays clear of the tap's own.

The MOS PCells draw no gate contact. The script adds a poly bar over the gate ends with one contact a finger and a Metal1 bar. Finger splits keep the schematic's total width and length (MIAP and MIBP 4 x 7 um, MLAP and MLBP 2 x 2.15 um, MCSP 24 um as ng = 4), and LVS merges the parallel fingers.

## Capacitor array

Rows are listed from the top. A and a are the VBE units of halves p and n, D and d the ΔVBE units, I and i the integrating units, and dots the dummies, whose plates are both tied to vssa through a TopVia1 on their own bottom plate.

| Row | Units |
| --- | --- |
| 1 | `. . . . . . . .` |
| 2 | `. D I d I D i .` |
| 3 | `. I d i d i I .` |
| 4 | `. D i A i I D .` |
| 5 | `. d I i a i d .` |
| 6 | `. I i D i D I .` |
| 7 | `. i d I D I d .` |
| 8 | `. . . . . . . .` |

The integrating units of each half are point-symmetric about the centre, so their centroids lie on it. The ΔVBE units of one half are the point image of the other's, and each set's centroid is 0.07 of a pitch off the centre in each direction. A single VBE unit cannot sit on the centre, so A and a take two of the four middle places. No two units of one kind touch on a side. tests/test_layout.py checks the counts, the dummy ring and the centroids.

## Routing

Each device row has a band of horizontal Metal2 tracks below it, crossed by Metal1 stubs from the sources and drains, and one above it for the gates. Each capacitor row has a band of Metal4 tracks below it, crossed by Metal5 stubs from the bottom plates and from a pad under each top plate, which leaves on a TopMetal1 tab. A net that spans bands gets one vertical Metal3 trunk, and the trunks of twin nets of the two halves are mirrored about the axis. Tracks are packed by the left-edge rule, a net and its twin share a track where they can, and the script draws the layout twice so that every band is exactly as tall as its tracks.

The summing nodes (x_p, x_n) and floating plates (b_p, b_n) are kept apart from nets that move between phases, because a few femtofarads from them become charge lost in every cycle (see the failure note "Charge lost through routing couplings in the first layout"). In every band the summing nodes, the floating plates and the common-mode nodes are packed in separate groups two free tracks apart, and their trunks keep three free trunk slots (3.6 um) from the clocks, the outputs and the common-mode nodes.

Ports are labelled on their trunks (Metal3, 30/25), vssa on a ptap1 and vdda on an ntap1 (Metal1, 8/25). Each NWell's tap carries the name of its net, and b_p and b_n are labelled too, so benches can probe them.

## Verification

`signoff run signoff/integrator1.toml` (kind analog) runs the kit's KLayout DRC, Magic's extraction with netgen's match, capacitance extraction and the loop bench benches/integrator1_loop.sp on the extracted netlist. That bench instantiates only the integrator, a bias unit (a 6/1 PMOS diode on a 5 uA source, 2.5 uA in high-resolution mode) and references through 1 kΩ, with the second integrator's input capacitors as load.

| Check | Result |
| --- | --- |
| DRC | no violation (density and antenna rules are not run) |
| LVS | 96 devices and 22 ports match |
| Area (integrator1.area_um2) | 70318 um² |
| Wiring capacitance (integrator1.wiring_fF) | 1324 fF |
| Planted fault (the VBE unit of half p on x_n) | caught by LVS |

Wiring capacitance of the sensitive nets, from the extracted netlist of the same run:

| Net | Total | Largest couplings |
| --- | --- | --- |
| x_p, x_n | 94.8 fF, 94.8 fF | 35 fF to vssa, 10 fF to its own ΔVBE plate, 7.6 fF to its own floating plate |
| b_p, b_n | 89.2 fF, 86.0 fF | 37 and 33 fF to vssa, 14 and 15 fF to its own output |
| out_p, out_n | 143 fF, 134 fF | 63 and 56 fF to vssa, 16 fF to each other |

Opamp in unity-gain reset, loop bench, extracted:

| Corner | Gain, fast mode | Gain, high resolution | Phase margin, fast mode | Phase margin, high resolution |
| --- | --- | --- | --- | --- |
| typ | 59.9 dB | 61.6 dB | 63.0 deg | 64.3 deg |
| slow_cold | 60.7 dB | 62.4 dB | 62.1 deg | 63.8 deg |
| fast_hot | 56.5 dB | 59.0 dB | 59.4 deg | 61.3 deg |

In the models configuration integrator1 now carries its layout, so opamp_loop, hold and the conversion simulate the extracted netlist with the other blocks as schematics. The planted level-shift fault of that configuration therefore makes its slip in the layout script as well as in the schematic, so that the extracted netlist carries it. opamp_loop, extracted integrator1, against the same bench with every block as schematic (no wire-load estimates in either):

| Corner | Gain, extracted | Gain, schematic | Phase margin, extracted | Phase margin, schematic |
| --- | --- | --- | --- | --- |
| typ, fast mode | 59.9 dB | 61.0 dB | 66.7 deg | 72.7 deg |
| typ, high resolution | 61.6 dB | 62.4 dB | 66.8 deg | 73.1 deg |
| slow_cold, fast mode | 61.0 dB | 61.9 dB | 65.4 deg | 71.5 deg |
| slow_cold, high resolution | 62.6 dB | 63.3 dB | 66.2 deg | 72.5 deg |
| fast_hot, fast mode | 55.7 dB | 58.7 dB | 63.3 deg | 68.6 deg |
| fast_hot, high resolution | 58.7 dB | 59.9 dB | 63.9 deg | 69.8 deg |

The gain lost at fast_hot comes from the drawn fingers, not from the wiring. The kit's PMOS model gives a single 28 um finger far less current per width than a 7 um finger (see the failure note "Wide single PMOS fingers in the schematic"), and a copy of the schematic with the layout's fingers gives the extracted gain exactly at fast_hot (55.7 dB and 58.7 dB, with 65.9 deg and 66.3 deg of phase margin, opamp_loop, schematic copy). The wiring costs the remaining 2.5 deg.

hold at fast_hot, extracted integrator1:

| Figure | Fast mode | High resolution | Schematic, fast mode | Schematic, high resolution |
| --- | --- | --- | --- | --- |
| plate_margin_v | 0.279 V | 0.324 V | 0.341 V | 0.374 V |
| charge_lost_fc | 1.71 fC | 1.73 fC | 0.80 fC | 1.15 fC |
| summing_low_v | -0.176 V | -0.165 V | -0.199 V | -0.188 V |

The charge lost is about twice the schematic's, and the copy of the schematic with the layout's fingers gives 0.90 fC and 0.79 fC, so the excess comes from the wiring. In the fast-mode run at fast_hot with the extracted netlist edited by hand, removing every coupling of the floating plates except to vssa brings it to 1.04 fC, and removing those of the summing nodes instead brings it to 1.64 fC. The floating plates' couplings to their own summing node, to the other half's plate and to the other half's summing node (7.6, 13.3 and 5.6 fF) are the ones left to reduce.
