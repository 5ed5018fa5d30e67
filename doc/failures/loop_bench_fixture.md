# Loop-gain bench read a wrong operating point

Every summing node of a switched-capacitor integrator is held by charge, so an AC analysis has no DC path to set it. The loop-gain benches set the operating point with 1 GH inductors, which are open at every analysed frequency. Three faults of that fixture were met.

- The inductor from each opamp output went to the bias cell's vrref. The four output stages pulled vrref from 0.9 V down to 0.09 V through its 60 kohm resistor, and the bench read 31.7 dB of gain. The fixture now takes the reset level from a source of its own at vdd - 0.3 V, so it draws nothing from the bias cell. In the second integrator's bench that source now steps from 0.3 V to 0.45 V below vdd, the range of reset levels that the conversions show, since the first cut's reset level sat within 0.1 V of the supply and not at vdd - 0.3 V.
- A 1 GH inductor resonates with the summing node's 2.5 pF near 3 Hz, which turned the phase at the first frequency of the second integrator's bench by 47 degrees. The inductors are now 1e15 H.
- At fast_hot the off switches' junction leakage on the summing node makes a pole near 10 Hz, which turned the phase by 86 degrees at 10 Hz. The sweep now starts at 1 kHz, well below the opamps' dominant poles, and the gain is read there.
