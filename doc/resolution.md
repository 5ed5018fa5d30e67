# Resolution and conversion time

The resolution rows are judged on the model of the modulator, because ngspice has no periodic noise analysis and its devices make no noise in a transient. The resolution bench (benches/resolution.py) runs the model's block runs at the corner, converts a fixed operating point 200 times in each mode with seeded noise, and turns the spread of the codes into C rms. The fast-mode conversion time comes from the RTL in Icarus.

| Figure | Row | Limit |
| --- | --- | --- |
| resolution.hires_c | resolution_hires (stretch resolution_hires_stretch, 0.02 C) | 0.05 C rms |
| resolution.fast_c | resolution_fast | 0.3 C rms |
| resolution.fast_conversion_us | conversion_time_fast | 150 us |

## Bench

The bench runs these steps at its corner:

- One ngspice deck of the front end with its bias and the first integrator, the same circuit as the temperature bench (phase 2 held, so the plates rest on their diodes). Two AC points read the drawn capacitor ratio α from the currents into the summing nodes. In each mode a DC point at the corner's temperature gives VBE2 and ΔVBE, and a DC sweep from -40 C to 125 C in 5 C steps gives μ(T), both at the corner's supply.
- The model's block runs (tsensor.model.blocks.full) for both modes at once, with the single-pole estimate of the first integrator's settling in both modes (transient_modes empty). The settling transient took about 88 s at typ (the bench printed runtime_s = 104 s with it), which would take the bench past 90 s, and settling moves the mean ratio rather than the spread. With the transient in fast mode, the typ run with the earlier noise estimate gave fast_c = 0.1151 C and a mean fast ratio of 0.36259, against 0.1180 C and 0.36264 without it, and hires_c was unchanged at 0.0523 C. The 2.5 % in fast_c comes from a different sequence of decisions, well inside the 10 % of the estimate.
- 200 conversions a mode through tsensor.model.loop.simulate, each with its own generator (seeds 1 to 200) and each from zero integrator states, as int_reset leaves them. The front end's DC values at the corner are the input of every cycle.
- The estimator (tsensor.product.resolution) on the codes.
- The Icarus testbench benches/logic/tsensor_logic_valid_tb.sv, which runs rtl/tsensor_logic.sv at 4 MHz with en high and mode low and prints the time of every rising edge of valid. The bench takes the longest interval between successive strobes. It fails when the testbench sees fewer than two.

The codes of every conversion are written to codes_fast.txt and codes_hires.txt in the run folder, one line a conversion with its seed and its DOUT code, for the datasheet's resolution plot.

## Estimator

Each DOUT code is turned back into μ (code / 2^18 in both modes, fast codes being multiples of 16). The resolution is the sample standard deviation of μ over the conversions times the sensitivity dT/dμ:

    resolution = (dT/dμ) · sqrt( Σ (μ_k - mean μ)^2 / (n - 1) )

The estimator fails on an empty record, a value that is not a finite number, fewer conversions than it needs, a record in which every conversion gave the same code (it then holds no noise, and a zero must not pass), and a sensitivity that is not a positive finite number.

Because every conversion starts from the same state with the same input, the spread is the noise's. The noise dithers the quantizer, so the spread also carries the part of the quantization error that the noise randomizes. This shows where the noise is lowest: at slow_cold the fast-mode spread is 10 % above what the noise estimate alone gives through the decimator (0.0762 C against 0.0691 C, Results). The part of the quantization error that repeats at a fixed input is an error of the reading, not noise, and is not in the figure.

## Number of conversions

For normal noise, (n - 1) s^2 / σ^2 follows a chi-square law with n - 1 degrees of freedom. We require that the sample rms s lies within 10 % of the true rms σ with a probability of 95 %, that is between 0.9 σ and 1.1 σ at the 2.5 % and 97.5 % points of that law. The smallest n that meets it is 193 (tsensor.product.resolution.MINIMUM_CONVERSIONS, computed from scipy's chi-square quantiles), and the bench runs 200.

## Sensitivity

We take dT/dμ as the slope of the two-point trim line through 25 C and 105 C of the DC sweep at the corner, rather than the local slope at the corner's temperature. A reading is T = A μ + B with A from that trim, so a spread in μ reaches the reading through A. The local slope differs from A by the front end's curvature. The front-end deck of this bench, run alone with integrator1 extracted, gave a local slope at the corner's temperature 0.2 % above A at typ (853 against 851 C per unit of μ), 1.7 % above at slow_cold (880 against 865) and 0.3 % below at fast_hot (839 against 841). The sweep is taken at the corner's supply and process, and the fit is the project's own trim fit (tsensor.product.trim). A μ that falls with temperature gives a negative slope, which the estimator refuses.

## Noise estimate

ngspice makes no noise in a transient and has no periodic noise analysis, so the noise in the model is an estimate from .noise. The model (tsensor.model.loop, see the model notes) adds to the first integrator in each cycle:

- kT/C of the first summing node's capacitance, sampled at both phase ends in both halves;
- the opamp's noise at the summing node, from .noise spectra of the differential summing node in the model's loops fixture at the corner, one in the reset loop and one in the integrating loop, each up to π/2 of its closed loop's bandwidth (the reset loop feeds back through the level-shift capacitor) and weighted by 4 sin²(π f T/2) for the difference of the two samples of a cycle;
- the diodes' noise on the sampling plates, from .noise of Q1's and Q2's nodes up to the front end's noise bandwidth.

The second integrator's noise is added as well, but the first integrator's gain shapes it away. The bench prints the first integrator's noise a cycle referred to μ as noise_estimate_fast_mu and noise_estimate_hires_mu. The first integrator moves by a1 (μ - bs) a cycle, so its noise over a1 is the input's, weighted by the share of ones and zeros because the diodes' part differs between the two. noise_estimate_decimated_fast_c and noise_estimate_decimated_hires_c take that noise through the decimator's noise gain, sqrt(Σ w²) / Σ w (0.0722 fast, 0.0361 high resolution), times the sensitivity. They should agree with the measured figures to within the 10 % of the estimate, and a larger gap would point at the loop or the quantizer.

## Results

Runs of the resolution bench at each corner, with integrator1 as its extracted layout and the other blocks as schematics. Noise figures are estimates from .noise.

| Figure | typ | slow_cold | fast_hot |
| --- | --- | --- | --- |
| hires_c (C rms, limit 0.05) | 0.0369 | 0.0321 | 0.0434 |
| fast_c (C rms, limit 0.3) | 0.0834 | 0.0762 | 0.0996 |
| fast_conversion_us (limit 150) | 144 | 144 | 144 |
| spread of μ, high resolution | 4.34e-5 | 3.72e-5 | 5.16e-5 |
| spread of μ, fast | 9.80e-5 | 8.81e-5 | 1.18e-4 |
| noise a cycle in μ, high resolution (estimate) | 1.26e-3 | 1.10e-3 | 1.53e-3 |
| noise a cycle in μ, fast (estimate) | 1.27e-3 | 1.11e-3 | 1.57e-3 |
| noise estimate through the decimator, high resolution (C) | 0.0388 | 0.0342 | 0.0464 |
| noise estimate through the decimator, fast (C) | 0.0783 | 0.0691 | 0.0952 |
| sensitivity, fast (C per unit of μ) | 851.2 | 864.5 | 841.1 |
| μ of the front end at the corner | 0.3626 | 0.2829 | 0.4808 |
| mean ratio of the model, fast | 0.36263 | 0.28296 | 0.48069 |
| α from AC | 6.8008 | 6.8005 | 6.8015 |
| CPU (s) | 25.6 | 24.6 | 26.2 |

The high-resolution row holds at every corner, with the least margin at fast_hot (13 %, close to the 10 % of the estimate). The measured figures lie 5 % to 6 % below the estimate through the decimator in high-resolution mode. The stretch row (0.02 C) is missed at every corner. The first summing node's opamp noise carries most of it (design failure note on the high-resolution noise, which also holds the figures of the earlier estimate). The fast row holds with at least 2.5 times margin at every corner, and the conversion time is 32 reset and 256 counted cycles of 0.5 us.

## Cost

One run of the bench costs 25 s to 26 s of CPU at a corner (the runtime_s that it prints, its own process and its children). The front-end deck alone took 4.2 s to 5.1 s of it at the three corners.
