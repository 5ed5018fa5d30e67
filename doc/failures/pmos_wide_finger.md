# Wide single PMOS fingers in the schematic

## What the run showed

With the layout in place, opamp_loop at fast_hot gave 55.7 dB of gain in fast mode on the extracted integrator1, against 58.7 dB with every block as schematic. The operating points differed before any wiring did: the tail of half p sat at 0.487 V on the extracted netlist and 0.572 V on the schematic (opamp_loop, fast_hot, fast mode, operating point of both decks).

## Cause

The kit's sg13_lv_pmos model gives a single wide finger far less current per width than a narrow one. At -0.31 V of gate drive and -0.21 V of drain voltage, a 28 um finger (ng = 1) carries 0.09 times the current of four 7 um fingers at tt and 27 C, and 0.26 times at ff and 125 C. At -0.6 V of gate drive it carries 0.44 times at tt and 27 C (ngspice operating points of single devices). The current per width is nearly flat up to 14 um and falls beyond it. A 28 um device with ng = 4 equals four 7 um devices exactly. The schematic's input pairs (w = 28 um, ng = 1) were therefore simulated as much weaker devices than the drawn ones (four fingers of 7 um).

## Fix

The layout keeps the drawn fingers, and the extracted netlist, which the models configuration now simulates, carries them. A copy of the schematic with the layout's fingers gives the extracted gain exactly (55.7 dB and 58.7 dB at fast_hot, opamp_loop, schematic copy), so the difference is the model's and not the wiring's. The schematic itself is unchanged, because LVS matches it as it stands.

## Still open

integrator2's input pairs (w = 18.5 um, ng = 1) lie in the same region of the model. The 20 um, l = 4 um PMOS units of the bias cell and the front end are all the same device, so their current ratios hold, but their gate voltages do not match a drawn layout in narrower fingers.

The NMOS model shows the same effect, more weakly. The first integrator's output device (w = 24 um) and mirror loads (w = 4.3 um) are single fingers in the schematic and are drawn as four 6 um and two 2.15 um fingers. A copy of the schematic with the drawn fingers gives the extracted gain exactly (56.5 dB against 57.4 dB at fast_hot in fast mode) and 59.3 degrees of phase margin against 61.9 degrees (loop bench of the integrator1 configuration, schematic copy).
