# Common mode slower to settle at fast_hot after the opamp change

## What the runs showed

After the first opamp's channels and nulling resistor changed for the phase-1 margin, and the second integrator's output reset switch grew to three fingers, the fast conversion at fast_hot counted 35 cycles from the end of the supply ramp until the first integrator's common mode stayed within 10 mV, against the specification's 32 (conversion bench, integrator1 extracted). Before those changes the same bench gave 30. The common mode starts about 0.32 V below its final level in both runs, but it closed the gap by a factor of 0.886 a cycle instead of 0.857.

Short runs of the same deck to 36 us at fast_hot, each with one block taken back to its earlier netlist, gave decays of 0.882 (old first integrator), 0.871 (old second integrator) and 0.886 (old comparator), so both integrator changes slow the loop and neither alone accounts for it. The cause inside the loop was not traced further.

## Fix

The common-mode capacitors CA grew from 0.5 pF to 0.62 pF a node (two 14.4 um units) and the injection capacitors CC from 0.6 pF to 0.75 pF a side, so that CC / 2CA and the integrating level stay as they were. The short run then gave 28.5 cycles at fast_hot. A larger CC alone (0.74 pF, lower level) gave 32.5 cycles, and CA at 0.62 pF with a lower level gave 26.5 cycles but lost the phase-1 settling at ff, 1.08 V, 125 C, where the extra capacitance on the summing node lowers the feedback factor. With CA at 0.62 pF the nulling resistor went from 25.5 um to 26.5 um to keep every phase-1 share below 1e-4 (failure note on the first integrator's ringing).
