# Charge lost through routing couplings in the first layout

## What the run showed

The first layout of the first integrator that passed DRC and LVS lost 4.45 fC a cycle in fast mode and 4.00 fC in high-resolution mode (hold, fast_hot, extracted integrator1), against 0.80 fC and 1.15 fC on the schematic (hold, fast_hot, schematic). Its extraction gave 5.35 fF from the injection plate inj to the floating plate b_p, none to b_n, 9 fF from cma and cmd to the opamp outputs, and couplings from the summing nodes to the outputs that differed by 3 fF between the halves.

## Cause

Every net had one Metal3 trunk near the median of its pins and its tracks were packed by the left-edge rule alone, so the trunks and tracks of the summing nodes, the floating plates and the common-mode nodes lay beside the clocks, the injection plate and the outputs. The common-mode capacitors sat in the side columns, so the injection plate crossed the whole array in one band. A coupling from a net that moves between phases to a summing node, a floating plate or a common-mode node moves charge in every cycle, and a difference between the halves shows as a differential loss.

## Fix

- The common-mode capacitors moved to a row of their own below the array.
- Trunks of twin nets of the two halves are mirrored about the axis.
- In every band the summing nodes, the floating plates and the common-mode nodes are packed in groups two free tracks apart, and their trunks keep three free slots from the nets that move.
- The buffer's pins join the gate band, among the clocks.

The loss fell to 1.71 fC and 1.73 fC (hold, fast_hot, extracted integrator1), with 94.8 fF on each summing node and at most 0.3 fF from any clock or the injection plate to a summing node or a floating plate.

## Closed

That is still about twice the schematic's loss. In the fast-mode run with the extracted netlist edited by hand, removing the floating plates' couplings (except to vssa) gives 1.04 fC. Packing b_p and b_n in separate groups cut their mutual coupling from 13.3 fF to 5.7 fF but left the loss at 1.76 fC and 1.80 fC (hold, fast_hot, extracted), because the couplings from each plate to the summing nodes became unequal, so that change was not kept.

The layout for the 5 pF integrating capacitors replaced this routing. The failure note "Charge lost and offset through couplings in the 5 pF layout" gives the cause in full (a coupling matters when one side joins the summing node in phase 1 and is driven in reset, and the other follows the output) and the shielded, mirrored routing that met the row.
