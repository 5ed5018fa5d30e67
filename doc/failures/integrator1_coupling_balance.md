# Charge lost and offset through couplings in the 5 pF layout

## What the runs showed

The first layout for the 20-unit integrating capacitors kept the earlier routing and only grew the array and the common-mode row. It passed DRC and LVS but lost 0.735 fC in fast mode and 0.994 fC in high-resolution mode (hold, fast_hot, extracted integrator1), against 0.598 fC and 0.736 fC on the schematic (hold, fast_hot, schematic), so the high-resolution figure missed the 0.8 fC row.

Hand-edited copies of that extracted netlist, run through the same fast-mode hold deck at fast_hot, gave:

| Copy | charge_lost_fc |
| --- | --- |
| as extracted | 0.735 |
| without the own-half couplings described below (41 fF) | 1.07, with the sign of a gain |
| without the other-half couplings (29 fF) | 1.82 |
| without both | 0.19 |
| with only the couplings to vssa | 0.49 |

## Cause

The summing node, the T switch's middle node and the common-mode nodes (the quiet nodes) are joined in phase 1 and driven in reset. A coupling C from one of them to a net that follows the output (the outputs and the floating plates) holds a charge that depends on the state at the end of phase 1 and a fixed one at the end of reset, so the half loses C/C2 of its state every cycle, like a feedback capacitor that is reset. The same coupling to the other half's output or plate works the other way in the differential state. The loss that the routing adds is therefore about 0.041 fC for each femtofarad of

    L = sum over both halves of (own-half couplings - other-half couplings)

with the held state of the hold bench, and the copies above move by 0.044 fC and 0.038 fC per femtofarad. The first layout had L = 12.3 fF, mostly from long parallel trunks (cma beside out_p, x beside b), from the common-mode trunks that crossed the whole array, and from stubs that ran across every band.

Making the routing balanced brought a second failure to light. A difference between the halves in what these nodes see of the ground, of the clocks or of the other half's nodes moves a fixed charge every cycle, which the hold bench shows as offset_lost_fc and which adds to or takes from the held loss. With the quiet nodes packed by the left-edge rule, cmb sat next to the vssa shield and cmc did not (17.9 fF against 14.0 fF to vssa), and the zero-state drift reached 0.325 fC a cycle. With each twin pair between vssa tracks it was still 0.122 fC, and a hand-edited copy of that netlist in which every coupling equals its mirror image's took it to 0.002 fC (0.034 fC with only the quiet nodes' couplings made equal).

The layout was not a mirror image in three places: the capacitor pads sat at 0.3 and 0.7 of every unit whichever half it was in, the PCells of half p were placed but not reflected (so MSAP's x_p strip faced MSBP's b_p strip while b_n faced only sbm_n), and each clock had one trunk on one side of the axis.

## Fix

- The common-mode row moved above the array, next to the switches, so the common-mode trunks are about 26 um long instead of the array's height.
- Stubs end at their own track.
- The trunks of x_p, x_n and cma to cmd run between two vssa trunks, and in every band their tracks come first, each twin pair between two vssa tracks. The floating plates take the top tracks.
- Capacitor pads, the PCells of half p and the clock trunks are mirror images about the axis, clocks have a trunk on each side, and every array band has the height of the tallest.

Each step, with the fast-mode and high-resolution figures (hold, fast_hot, extracted integrator1):

| Step | L | charge_lost_fc | offset_lost_fc |
| --- | --- | --- | --- |
| growth of the earlier routing | 12.3 fF | 0.735, 0.994 | 0.040, 0.031 |
| short stubs, row above the array, shielded trunks, one vssa track | 2.86 fF | 0.021, 0.315 | 0.325, 0.319 |
| each twin pair between vssa tracks | 2.61 fF | 0.442, 0.770 | 0.122, 0.159 |
| mirrored pads and PCells, equal bands, plate trunks beside the T switches | 2.87 fF | 0.409, 0.714 | 0.092, 0.091 |
| two mirrored trunks a clock | 2.81 fF | 0.339, 0.649 | 0.026, 0.028 |
| plate trunks placed by their pins again, clear of the input plates' trunks | 2.72 fF | 0.341, 0.664 | 0.049, 0.048 |

The second step met the limit only because its offset happened to cancel most of the loss of a positive state. The last row is the committed layout, and its figures at the other corners are in the layout notes.

## Still open

Of the 2.72 fF left, 1.09 fF is the T switch's own MSB device, between its sbm and b strips 0.5 um apart, which routing cannot move. With only its couplings to vssa, the first extracted netlist lost 0.49 fC at fast_hot against the schematic's 0.598 fC, and the committed one 0.409 fC at typ against 0.341 fC (hold, fast mode, hand-edited copies), so the extracted devices lose less than the schematic's when hot and more at typ. That difference has not been traced.
