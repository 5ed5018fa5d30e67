# Capacitor ratio read high on the extracted layout

## What the run showed

With integrator1 as its extracted layout, the temperature bench printed alpha_eff = 7.2029 at typ, against 6.7988 on the schematic (temperature, typ, no mismatch).

## Cause

The AC point drove all four plates and read the current into each plate. On the extracted layout that current also charges each plate's own capacitance to the substrate and its wiring, which carry no charge into the summing node.

## Fix

The bench drives one pair of plates at a time and reads the current that arrives at each summing node, which 1 F holds at AC ground through a 0 V probe. The extracted layout then gives alpha_eff = 6.8008 at typ (6.8005 and 6.8015 at slow_cold and fast_hot).
