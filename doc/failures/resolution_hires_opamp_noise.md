# High-resolution noise of the model above the specification's 0.05 C at typ

## What the run showed

The resolution bench at typ (integrator1 extracted, other blocks as schematics) gave hires_c = 0.0523 C against the specification's 0.05 C. The clocked noise alone, taken through the decimator's noise gain, predicts 0.0548 C, so the miss is not a draw of the 200 seeds. At fast_hot the same bench gave 0.0471 C (0.0500 C predicted) and at slow_cold 0.0297 C. The resolution budget of the architecture (Die temperature sensor: architecture, section Budgets) expected about 2.1e-5 of μ (0.019 C) in high-resolution mode, and the model gives a spread of 6.1e-5.

## Cause

The first integrator's summing nodes carry almost all of it. Referred to μ, the noise added a cycle at typ in high-resolution mode is 1.72e-3 from the opamp's noise sampled on the summing node's 4.07 pF, 4.3e-4 from kT/C of that node and 2.2e-4 from the diodes, 1.79e-3 in all (the model's parameters from blocks.full at typ, split by its noise terms). The opamp's share is the .noise of the differential summing node, 0.126 mV rms a half between 50 kHz and 9.6 MHz.

That spectrum is not flat. In the model's loops fixture at typ in fast mode, the differential summing node sits near 33 nV/√Hz from 0.4 MHz to 1.6 MHz and rises to 113 nV/√Hz at 6.3 MHz before it falls, which looks like peaking of a closed loop inside the band. At slow_cold the peak sits near 0.63 MHz and the spectrum falls to about 7 nV/√Hz above 1.6 MHz, so less of it falls in the band, which explains the lower figure there. These spectra are from the fixture's deck (benches/model_loops.sp as blocks.full writes it) in fast mode, with the summing node's noise written at five points a decade. The high-resolution band (50 kHz to 9.6 MHz at typ) holds the peak as well.

The summing node's capacitance matters as much as the opamp. Only about 2.0 pF of the 4.07 pF are the sampling capacitors (C and αC). The rest is the node's other capacitance, and it turns the opamp's noise voltage into charge as well.

## Fix

Not built. The first step is to find out whether the peak belongs to the circuit (too little phase margin in the integrating phase, or the common-mode feedback) or to the fixture's static phases. If it is the circuit's, the opamp's noise bandwidth can be lowered or its peaking damped in the integrating phase, and the input pair's share of the summing node's capacitance reduced. The model's brick-wall bands, with both samples of a cycle taken as independent, may also overstate it. Until one of these is done, resolution_hires stays open.
