# Conversion deck lost its kit buffer with the extracted integrator

## What the run showed

With integrator1 simulated from its layout, the conversion bench stopped at once at every corner: ngspice gave "unknown subckt ... sg13g2_buf_2" in circuits/modulator.sp (conversion, typ, slow_cold and fast_hot, extracted integrator1, run as the clean pass of the faults check).

## Cause

signoff brings a kit cell into the netlist of a command bench only when a listed cell instantiates it. The schematic of integrator1 held the injection buffer, the extracted netlist holds its transistors instead, and the modulator level, which is not a listed cell, still places sg13g2_buf_2 for its clock inputs.

## Fix

The conversion bench lists sg13g2_buf_2 among its cells. A copy of the failed deck with that subcircuit added ran 20 ns of its transient without error and wrote every saved vector, the floating plates of the extracted integrator among them. The full conversion on the extracted netlist has not been run.
