# Modulator model

The model is the loop of the design notes (Loop) written cycle by cycle in volts of the differential outputs y1 = out1_p - out1_n and y2 = out2_p - out2_n, with the circuit's errors added: finite gain and settling of both integrators, the part of the ΔVBE kick left on the diodes, the charge lost from the floating plates and sampled noise. Its parameters are capacitances, gains and currents read from short block runs at the corner, through the header and netlist that signoff gives a command bench. The bits go through the decimator's own arithmetic (tsensor.model.decimator, the same as the RTL), so the model gives a code and a ratio like the logic does.

The code is in model/tsensor/model: loop.py (the equations), blocks.py (the block runs) and agreement.py (the model against a transistor conversion's record).

## Equations

Cycle n uses the bit b = bs[n] in both of its phases. Phase 1 ends with y1[n], phase 2 with y2[n], and the comparator decides bs[n + 1] at the end of phase 2.

The front-end plates bring the first integrator a step, in volts of y1,

    u[n] = (2 C / C2) (alpha dVBE' (1 - b) - VBE b) + (C / C2) ((1 - b) rest2 - alpha b (rest2 - rest1))

where dVBE' = dVBE (1 - f_fe). rest1 and rest2 are the moves of Q1's and Q2's nodes between the end of phase 2 and the end of phase 1, which the plates resting on a diode carry in. They are zero for DC front-end values and are taken from the record when a transistor conversion is replayed.

The integrators and the two reset levels are

    Y[n] = (1 - eps1) y1[n-1] + eps1 R1[n-1] + g1(b) u[n] + (q_p - q_n) / (C2 D1)
    y1[n] = Y[n] - m (Y[n] - R1[n-1])
    R2[n] = -q (y1[n] - R1[n-1]) + qf (bs[n-1] - 1/2)
    R1[n] = -r g1(b) u[n]
    y2[n] = (1 - eps2) y2[n-1] + eps2 R2[n] + g2 (a2 (y1[n] - R1[n]) - b2 (b - 1/2))
    bs[n+1] = 1 when y2[n] - R2[n] > 0

Y is y1 with the phase settled. The output starts phase 1 at its reset level, so a share m of its whole move from there is still left when the phase ends, in addition to the shares s of the step. R1 is the first integrator's differential reset level in phase 2, moved by the charge that the plates return through its level shift. R2 is the second integrator's reset level in phase 1, which the comparator's level shift takes as its zero. The coefficients are

| Coefficient | Expression |
| --- | --- |
| D1, D2 | 1 + (1 + C_X / C2) / A of each integrator |
| eps1, eps2 | (C_X / C2) / (A D), the share of the state lost a cycle |
| g1(b), g2 | (1 - s) / D, the share of a step that reaches the integrating capacitor; the first integrator has one share s for a ΔVBE step (b = 0) and one for a VBE step (b = 1) |
| r | C2 / CLS of the first integrator |
| a2, b2 | C1' / C2', 2 VDD Cf / C2' |
| q, qf | C1' / (CLS + CLB), 2 VDD Cf / (CLS + CLB) of the second integrator |
| s | from the loop run when it is asked for, else from the settling transient (first integrator, fast mode, blocks.full), else exp(-t / tau) with tau = 1 / (2 pi f_u beta), beta = C2 / (C2 + C_X), t = T/2 - 10 ns |
| f_fe | min(1, alpha C / C_node) exp(-t / tau_fe), with C_node = tau_fe / R_fe |
| m | share of the first integrator's phase-1 move left at the end of the phase (settle1_move), negative for an overshoot, from the loop run (blocks.loop_settling), else zero |

C_X is the summing node's capacitance in the integrating phase without C2: the sampling and common-mode capacitors, the input gate and the wiring. The step of the summing node between the reset and the integrating phase, (y1 - R1) / A, moves C_X times that step out of C2 in every cycle, which is the leak of the design notes (Leak of the first integrator). Its reference is the reset level before the phase.

The ideal charge balance is the same loop with A = infinity, s = f_fe = 0, no plate loss and no noise (loop.ideal).

### Static density

loop.transfer gives the mean density in closed form for front-end values over temperature:

    mu = (A0 / (A0 + A1) + (q_p - q_n) / (C2 D1 S) + lk / 2) / (1 + lk),    lk = eps1 b2 / (a2 S)

with A0 = g1(0) alpha dVBE', A1 = g1(1) VBE and S = 2 C (A0 + A1) / C2. This is the design notes' leak shift, eps (b2 / (a1 a2)) (1/2 - mu), and plate-loss shift, (q_p - q_n) / (2 C (VBE + alpha dVBE)), solved for mu. A difference between the two settling shares moves mu by mu (1 - mu) (s(1) - s(0)). The move share m scales every step by 1 - m and makes the leak 1 - (1 - m) (1 - eps1), so a positive m pulls mu towards 1/2 like the leak and a negative one pushes it away. Over 100,000 cycles the loop's mean density agrees with it within 5e-5 with each term switched on alone and with all of them (tests/test_model_loop.py).

### Noise

With a seeded generator the model adds normal samples to y1 and y2 in each cycle:

    sigma_y1 = sqrt(4 k T C_X1 + 4 (C_X1 sigma_x1)^2 + F) / C2,    sigma_y2 = sqrt(4 k T C_X2 + 4 (C_X2 sigma_x2)^2) / C2'

Each half samples kT/C of its summing node and its opamp's noise sigma_x at both phase ends. F is 2 (C sigma_vbe2)^2 in a bs = 1 cycle and 2 (alpha C)^2 (sigma_vbe1^2 + sigma_vbe2^2) in a bs = 0 cycle. ngspice does not simulate clocked noise, so every noise figure of the model is an estimate from .noise.

The charge error of the first integrator's half in a cycle is C_X1 times the change of its summing node between the end of the reset phase and the end of the integrating phase. Each instant belongs to its own loop: the reset loop, which feeds back through the level-shift capacitor (beta1_reset, read at 2 MHz), and the integrating loop with C2 / (C2 + C_X1). blocks.x1_noise takes a .noise spectrum of the differential summing node in each loop, at that loop's own levels and up to pi/2 of its closed-loop bandwidth, and weights their mean by 4 sin^2(pi f T/2), the weight of the difference of two samples T/2 apart. sigma_x1 is that change over sqrt(2) for each half, so that the two samples of the formula add up to it. Above the loops' bandwidths the node's .noise is the switches' noise across the sampling capacitors, which carries no charge on C_X1, and its charge is the kT/C term, so the two are not counted twice. sigma_x2, sigma_vbe1 and sigma_vbe2 are integrated from a tenth of the modulator clock, below which the two samples of a cycle cancel, to each block's noise bandwidth (pi/2 of the closed loop's bandwidth for an opamp, 1 / (4 tau_fe) for a diode's node).

## Block runs

blocks.static runs two plain decks, benches/model_capacitors.sp and benches/model_loops.sp, with the header, netlist and supply of the corner. Each fixture holds its phases at static levels, as the loop-gain benches do. blocks.full adds the .noise runs on the loops deck and, in fast mode, the settling transient: benches/model_loop_settling.sp started in phase 1 from an operating point, three cycles of the running loop and then five phases 1 held long, with a 2 ns step limit. The settling bench of the specification runs the same deck.

| Parameter | Fixture | Analysis |
| --- | --- | --- |
| C, alpha C (VBE and ΔVBE plates) | first integrator integrating, summing nodes on 1 F through probes; a second copy in reset with its floating plates held by sources, on the same drives | AC at 10 kHz, one plate driven, current into both summing nodes, less the couplings into the other half and into the floating plates |
| C2, C_X1 | same | AC, outputs driven one at a time; the summing node driven through its own probe for C_X1 + C2 |
| C1', C2', C_X2 | second integrator integrating | AC as above |
| Cf | one cap_cmim at the size of the netlist's feedback capacitor | AC |
| A1, A2 | each integrator in unity-gain reset, outputs held at the integrating level (0.42 and 0.39 of vdd) | AC at 1 kHz, -v(opout) / v(x) |
| f_u1, f_u2 | same, at the reset levels (vdd - 0.3 V, vdd - 0.35 V) | AC at 2 MHz, f times the gain |
| beta1_reset | first integrator in reset, at the reset levels | AC at 2 MHz, summing node over output |
| CLS | first integrator in reset | AC at 1 kHz, reset level's move for a VBE plate's move, C / CLS |
| CLS + CLB | second integrator in reset | AC at 1 kHz, reset level's move for its input's move, C1' / (CLS + CLB) |
| tau_fe, R_fe | front end at rest with the first integrator in reset | AC into Q1's node at 1 kHz (R) and 2 MHz (tau from the phase) |
| q_p, q_n | first integrator in reset, floating plates held at their reset level | operating point: each plate's current times the reset phase |
| s(0), s(1) of the first integrator | first integrator with its clock generator, 28 cycles of int_reset and 2 at rest, then two phases 1 held for 0.6 us, after a ΔVBE step and after a VBE step | transient: y1 at the normal phase end against y1 at the end of the long phase |
| m, s(0), s(1) of the first integrator (loop run) | front end, both integrators, comparator and latch with the clock generator, 28 cycles of int_reset and 2 at rest, then 27 cycles of the running loop, at most 20 ns a time step | transient: each phase-1 end predicted from the run's own states and front end with the shares set aside, the misses fitted to m (Y - R1) + s(b) g1 u |
| sigma_x1 | loops deck, first integrator in reset at the reset levels and first integrator integrating | .noise spectra of the differential summing node in both loops |
| sigma_x2, sigma_vbe1, sigma_vbe2 | loops deck at the integrating levels | .noise of the differential summing node and of each diode's node |

The capacitors do not depend on the mode and are read once. The loops deck runs both modes. Every AC run repeats the operating point, so the deck starts each one with gmin stepping rather than about 380 Newton iterations. Source stepping, tried first, was faster at the nominal corners but failed on mismatch samples at slow_cold (failure note on the loops deck's operating point).

Three readings needed care on the extracted layout:

- C2 is read through the T switch in series with it. At 1 MHz that read 0.1 % low, so the capacitors are read at 10 kHz.
- Each plate couples into the other half's summing node (5 fF of 1.77 pF for a ΔVBE plate), which takes its charge out of the differential state.
- Each plate also couples into both floating plates B (0.6 fF to 4 fF). In phase 1 B is joined to its summing node, so the AC reading counts that coupling with the sampling capacitor. In reset B floats, and the plate's return puts the same charge back into the state, so over a cycle the coupling carries nothing and is taken out. With both corrections α is 6.796 at every corner, against 6.784 read into the summing nodes alone.

The settling shares are not the single pole's. A step starts with the outputs at their reset level, about 0.4 V above their integrating level, so the opamps slew and ring, and 1e-4 to 5e-4 of a step is left 240 ns later against 1e-7 from f_u and beta. The transient needs the common mode settled: after 8 cycles of int_reset the outputs sat 0.1 V below their level in the conversion and the share at fast_hot changed sign. High-resolution mode keeps the single-pole estimate, which its four times longer phases make less wrong.

Cost, on one core of this machine: blocks.static 6.0 s of CPU for both modes (typ), blocks.full 96 s to 113 s over the three corners, almost all of it the settling transient. The transient takes blocks.full over the 60 s that was planned for it. The loop run takes 370 s to 380 s more (fast_hot, typ and slow_cold), which is over the conversion bench's budget for its block runs, so blocks.full does not run it. agreement takes it with --loop-settling. It keeps the conversion bench's 20 ns limit on the time step, because the shares depend on that limit (Cause of the fast_hot residual).

## Parameters at the corners

From blocks.full (model_capacitors, model_loops, model_noise and model_settling) on the header and netlist that signoff gave the conversion bench in CI's run of the models configuration at each corner: integrator1 extracted by Magic, the other blocks as schematics. Values in parentheses are high-resolution mode where they differ. The settling shares in high-resolution mode are the single-pole estimate. Noise values are estimates from .noise, per half for sigma_x. The sigma_x1 row is from blocks.full on the header and netlist that signoff gave the resolution bench at each corner (signoff sim, integrator1 extracted), with the estimate of both loops. The loop-run rows are from blocks.loop_settling on the header and netlist of CI's conversion run at each corner (agreement --loop-settling).

| Parameter | Unit | typ | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| C (VBE plate) | fF | 259.6 | 285.2 | 234.1 |
| alpha |  | 6.7964 | 6.7965 | 6.7962 |
| C2 | pF | 5.044 | 5.540 | 4.548 |
| C_X1 | pF | 4.069 | 4.475 | 3.728 |
| CLS (first) | pF | 3.015 | 3.313 | 2.721 |
| A1 at the integrating level | dB | 59.5 (60.4) | 60.5 (61.5) | 55.8 (57.6) |
| A1 at the reset level | dB | 59.9 (61.6) | 61.0 (62.6) | 55.7 (58.7) |
| f_u1 | MHz | 18.8 (11.0) | 20.1 (12.2) | 16.5 (9.4) |
| eps1 | 1e-4 | 8.52 (7.67) | 7.64 (6.76) | 13.27 (10.75) |
| s1 after a delta-VBE step |  | 3.6e-04 (3.1e-17) | 7.0e-05 (6.5e-19) | 2.6e-05 (9.9e-15) |
| s1 after a VBE step |  | 1.3e-04 (3.1e-17) | -4.9e-05 (6.5e-19) | 2.9e-04 (9.9e-15) |
| m from the loop run (fast mode) |  | 1.88e-4 | 4.95e-4 | -1.44e-3 |
| s1 after a delta-VBE step, loop run |  | 1.35e-3 | -4.99e-4 | 1.74e-3 |
| s1 after a VBE step, loop run |  | 2.40e-3 | 6.5e-5 | -1.71e-3 |
| C1' | pF | 0.502 | 0.551 | 0.452 |
| C2' | pF | 1.004 | 1.103 | 0.904 |
| Cf | fF | 30.4 | 33.4 | 27.5 |
| C_X2 | pF | 1.206 | 1.318 | 1.118 |
| CLS + CLB (second) | pF | 3.502 | 3.849 | 3.156 |
| A2 at the integrating level | dB | 59.5 (60.4) | 60.4 (61.5) | 55.9 (57.6) |
| f_u2 | MHz | 20.1 (12.4) | 21.4 (13.4) | 18.1 (11.0) |
| s2 |  | 1.0e-06 (6.2e-16) | 4.1e-07 (3.1e-17) | 5.1e-06 (5.2e-14) |
| tau_fe | ns | 10.11 | 8.69 | 12.08 |
| R_fe | kohm | 5.20 | 4.07 | 6.88 |
| f_fe |  | 4.4e-11 (1.8e-43) | 9.1e-13 (2.5e-50) | 2.1e-09 (1.5e-36) |
| plate current, each half | pA | 12.9 (24.7) | 11.5 (22.3) | 98.1 (98.3) |
| charge lost a cycle, each half | aC | 3.2 (24.7) | 2.9 (22.3) | 24.5 (98.3) |
| sigma_x1 (estimate) | uV | 86.8 (86.2) | 75.0 (74.0) | 107.1 (104.2) |
| sigma_x2 (estimate) | uV | 191 (143) | 164 (184) | 129 (119) |
| sigma_vbe1 (estimate) | uV | 54 (50) | 36 | 67 (61) |
| sigma_vbe2 (estimate) | uV | 16 | 13 (14) | 20 |
| hold bench equivalent of eps1 | fC | 0.35 (0.32) | 0.35 (0.31) | 0.50 (0.40) |

With long phases of 1.5 us instead of 0.6 us the settling shares moved by up to 1.3e-4 (fast_hot), which is as far as we trust them.

## Cross-checks against the block benches

The same fixtures as the block benches give nearly the same figures. The rest shows where the model's parameters come from a different reading than the benches' own.

| Figure | Block bench (CI, same corner) | Model's block runs |
| --- | --- | --- |
| First opamp's gain in reset, dB, fast (high-resolution) | opamp_loop, extracted: 59.92 (61.56) typ, 60.99 (62.58) slow_cold, 55.72 (58.66) fast_hot | 59.9 (61.6), 61.0 (62.6), 55.7 (58.7) |
| Second opamp's gain in reset, dB | opamp_loop2 at 0.375 V below vdd, schematic: 60.80 (62.13), 61.65 (62.99), 57.20 (59.44) | at 0.35 V below vdd: 60.7 (62.1), 61.6 (63.0), 57.0 (59.4) |
| Front-end time constant, ns | frontend, schematic, tail of the transient: 10.65 (10.74), 9.17 (9.34), 13.04 (13.10) | small-signal pole of Q1's node: 10.11, 8.69, 12.08, 5 % to 8 % shorter |
| Charge lost a cycle over a hold of 0.165 V, fC | hold, extracted: 0.60 (0.45), 0.51 (0.40), 0.34 (0.66) | eps1 C2 0.165 V / 2: 0.35 (0.32), 0.35 (0.31), 0.50 (0.40) |
| Leakage of a floating plate | hold, fitted over the second half of each reset: -0.32 fC to 2.32 fC a reset | operating point at the reset level: 0.003 fC to 0.1 fC a reset |

The model's leak accounts for 0.6 to 1.5 times the hold bench's loss, and its plate leakage is one to two orders below the hold bench's fit, whose halves differ by up to 2.2 fC at fast_hot. Both point at losses that an operating point and a small-signal gain do not see.

## Agreement with the transistors

agreement.record reads a conversion's record as benches/conversion.py does: the phase ends, the bits, Q1's and Q2's nodes 2 ns before the end of each phase, and the integrators' differential outputs. Three comparisons follow:

- ratios: the model's decimated ratio fed with the record's per-cycle front end, the same starting states and the same first bit, against the transistors' ratio, for the model and for the ideal charge balance;
- replay_errors: the transistors' bitstream and front end replayed through the integrators from the starting states, with the rms and worst differences of y1 at each phase-1 end and of y2 at each phase-2 end;
- step_errors: each cycle predicted from the simulated states of the cycle before, so that nothing accumulates and each equation is judged alone.

We ran agreement.main on the records of CI's fast-mode conversion at each corner (conversion bench, integrator1 extracted), with blocks.full on the same header and netlist. Differences are the model's less the transistors'.

| Corner | Transistors' ratio | Model | Ideal charge balance |
| --- | --- | --- | --- |
| typ | 0.363159 | -2.44e-4 | -3.66e-4 |
| slow_cold | 0.283569 | -3.05e-4 | -5.49e-4 |
| fast_hot | 0.480286 | +7.32e-4 | +6.71e-4 |

The specification's 0.002 holds at every corner. The 6e-4 of the design review (R8) holds at typ and slow_cold and is missed at fast_hot. The model does not yet halve the ideal balance's difference at any corner (G5): it removes a third at typ, 44 % at slow_cold, and at fast_hot it is 9 % further off. These are blocks.full's figures. With the loop run's settling shares both goals hold (Cause of the fast_hot residual).

Replaying the transistors' bits and front end, model and ideal balance:

| Corner | y1 rms, worst (mV) | y2 rms, worst (mV) | y1 one step, rms (uV) | y2 one step, rms (uV) |
| --- | --- | --- | --- | --- |
| typ | 4.76, 7.99 against 6.83, 11.70 | 224, 485 against 349, 772 | 82 against 177 | 149 against 157 |
| slow_cold | 5.30, 9.06 against 8.59, 15.05 | 256, 551 against 446, 985 | 79 against 151 | 113 against 262 |
| fast_hot | 12.82, 21.31 against 12.89, 22.38 | 624, 1296 against 706, 1535 | 220 against 219 | 900 against 1285 |

The free-running replay drifts, because both integrators only leak about 1e-3 of their state a cycle and y2 integrates half of y1's error. The one-step errors judge each equation alone. Split by the bit, the simulated y1 less the model's is +117 uV after a VBE step and -12 uV after a ΔVBE step at typ, -4 uV and +56 uV at slow_cold, and +44 uV and -228 uV at fast_hot, against steps of about 75 mV and 43 mV.

What the replay showed, in the order it was found:

- Read into the summing nodes alone, the capacitors gave α = 6.775 and ratio differences of -8.5e-4, -9.2e-4 and -1.2e-4, and the replayed y1 drifted from the transistors' by about 90 uV a cycle at typ. The charge that a plate couples into a floating plate and takes back in reset (Block runs) brought α to 6.796 and the differences to -1.8e-4, -4.3e-4 and +7.3e-4 with the single-pole settling.
- At the end of phase 1 the transistors' summing node still follows the step, not only the output. The settling transient gives shares of 1e-4 to 4e-4 where the single pole gave 1e-7, and the differences above.
- At fast_hot the conversion's y1 still moves by 0.6 % of its step in the last 10 ns of phase 1 and by 2.4 % in the last 40 ns, back towards a smaller step, while the settling transient, which loads the first integrator with a fixed 0.5 pF instead of the second integrator, settles to 3e-4. The ΔVBE step there is 0.4 % smaller than the model's. With the second integrator and the comparator in place of the fixed load, the transient gave shares of -1.2e-3 and +1.6e-3 at fast_hot (122 s of CPU), which moved the ratio difference to +1.4e-3, so the load alone does not explain it either. The next section gives the cause.
- At typ the VBE step is 0.15 % smaller than the model's, which no block run accounts for.
- The model's one-step y2 lies 366 uV above the simulated one on average at fast_hot (44 uV below at typ), so the second integrator's reset level or leak is off there as well.

### Cause of the fast_hot residual

The residual is the first integrator's settling in phase 1, as the conversion bench's time step computes it. Its output rings after each step with a period of about 120 ns, and at fast_hot the ring is still there when the phase ends (failure note "First integrator still ringing at the end of phase 1 at fast_hot"). Because the output starts each phase 1 at its reset level, the part left at the end follows the output's whole move from that level as well as the step, which the equations now carry as the move share m. The shares are of order 1e-3, ten times those of the model's settling transient, and at this level they depend on the simulator's time step.

Fitted over each record's 256 cycles, with the settling shares of blocks.full set to zero and the reset level read from the record, m and the two step shares leave one-step y1 errors of a few tens of microvolts (conversion bench, fast mode, integrator1 extracted):

| Corner | m | s(0) | s(1) | y1 one step rms, without and with the fit (uV) |
| --- | --- | --- | --- | --- |
| typ | 3.8e-4 | 9.4e-4 | 1.7e-3 | 89, 14 |
| slow_cold | 6.2e-4 | -9.7e-4 | -2.0e-4 | 78, 11 |
| fast_hot | -1.5e-3 | 3.1e-3 | 2.1e-4 | 222, 26 |

With these values in the model the ratio difference is within one code (6.1e-5) at every corner. They are fitted on the record they are judged against, so they only show that the three shares describe the transistors. They are not model parameters.

We looked for a block run that gives the same shares. Each run below is a transient at the corner on CI's header and netlist (fast mode, integrator1 extracted, other blocks schematic). A fit of the three shares over its cycles takes the place of the record. The last column is the ratio difference on the record with the run's shares in the model.

| Block run | Corner | m | s(0) | s(1) | CPU | Ratio difference |
| --- | --- | --- | --- | --- | --- | --- |
| blocks.full settling transient (1 kohm plate sources, 0.5 pF load) | fast_hot | 0 | 2.6e-5 | 2.9e-4 | | +7.32e-4 |
| front end on the plates, 0.5 pF load, three long phases 1 | fast_hot | 2.7e-4 | 1.4e-3 | 2.6e-3 | 128 s | +9.8e-4 |
| front end, second integrator, comparator and latch, three long phases 1 | fast_hot | -8.8e-5 | 2.9e-3 | 2.7e-3 | 188 s | +6.71e-4 |
| same chain in closed loop, 27 cycles after int_reset, 5 ns maximum step | fast_hot | -5.7e-4 | 3.3e-3 | 3.5e-3 | 354 s | +8.5e-4 |
| same, 2 ns maximum step | fast_hot | -2.8e-4 | 2.1e-3 | 2.2e-3 | 426 s | +7.9e-4 |
| same, 20 ns maximum step and default abstol as in the conversion bench | fast_hot | -1.4e-3 | 1.8e-3 | -1.7e-3 | 371 s | -1.83e-4 |
| front end, 0.5 pF load, three long phases 1 | typ | 1.0e-4 | 9.5e-4 | 4.7e-4 | 137 s | -2.44e-4 |
| front end, second integrator, comparator and latch, three long phases 1 | typ | 2.2e-4 | 3.3e-4 | 4.2e-4 | 204 s | -1.83e-4 |
| same chain in closed loop, 5 ns maximum step | typ | 6.7e-4 | -1.4e-3 | -1.9e-3 | 361 s | -1.83e-4 |
| same, 20 ns maximum step and default abstol | typ | 1.9e-4 | 1.4e-3 | 2.4e-3 | 382 s | +1.22e-4 |
| same chain in closed loop, 5 ns maximum step | slow_cold | 6.2e-4 | -1.8e-3 | -2.0e-3 | 416 s | -1.83e-4 |
| same, 20 ns maximum step and default abstol | slow_cold | 5.4e-4 | -4.0e-4 | 5.6e-5 | 381 s | -6.1e-5 |

At fast_hot the closed-loop run with the conversion bench's own time-step settings is the only one that comes near the record. At typ and slow_cold the 5 ns runs give -1.83e-4 as well. The runs with 5 ns and 2 ns limits (both with abstol at 1e-13, as in the settling transient) agree with each other on what moves the ratio, s(1) - s(0) of 1.6e-4 to 2.4e-4, and give ratio differences of +8.5e-4 and +7.9e-4. The 20 ns run gives -3.4e-3 for s(1) - s(0). The conversion bench lets ngspice take up to 20 ns steps (with trtol at its default of 7), and in the record (101st cycle) it takes steps of 11 ns to 20 ns over about 110 ns of the last 120 ns of phase 1, across a ring of 120 ns. So most of the fast_hot residual is the record's own time-step error, and the transistors' ratio at fast_hot is likely about 8e-4 lower than a run with short steps would give. The step limit alone makes the difference: at fast_hot the 20 ns run with abstol at 1e-13 gives m = -1.4e-3, s(0) = 1.8e-3 and s(1) = -1.7e-3 (367 s), and the 5 ns run with the default abstol -5.7e-4, 3.3e-3 and 3.5e-3 (382 s), the same as with the other abstol to two digits. The conversion itself has not been run with a shorter limit.

With the loop run in place of the settling transient (agreement --loop-settling on CI's records, conversion bench, fast mode, integrator1 extracted, the loop run on the same header and netlist), the model gives:

| Corner | m | s(0) | s(1) | Ratio difference | Ideal balance | Share | y1 replay rms, worst (mV) | y2 replay rms, worst (mV) | y1, y2 one step rms (uV) | CPU of the command |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | 1.88e-4 | 1.35e-3 | 2.40e-3 | +1.22e-4 | -3.66e-4 | 0.33 | 0.58, 0.95 | 28, 58 | 45, 228 | 529 s |
| slow_cold | 4.95e-4 | -4.99e-4 | 6.5e-5 | -6.1e-5 | -5.49e-4 | 0.11 | 1.06, 1.82 | 55, 118 | 26, 106 | 532 s |
| fast_hot | -1.44e-3 | 1.74e-3 | -1.71e-3 | -1.83e-4 | +6.71e-4 | 0.27 | 2.49, 4.31 | 70, 172 | 106, 877 | 511 s |

Both goals hold at every corner with it (ratio difference within 6e-4, and at most half of the ideal balance's). Split by the bit, the simulated y1 less the model's is -53 uV after a VBE step and +24 uV after a ΔVBE step at typ, -21 uV and +20 uV at slow_cold, and +122 uV and -81 uV at fast_hot. Because these shares reproduce the record's time-step error rather than the circuit (above), this agreement says that the model and the record are computed alike, not that either is right to 1e-4.

Other causes were checked on the records and ruled out:

| Cause | Run | Finding |
| --- | --- | --- |
| Leakage of the floating plates B at 125 C in reset | fast_hot record, last 148 ns of each phase 2, B's differential move regressed on the output's | 0.07 uV a cycle beyond the coupling (0.9528 of the output), against 228 uV. At typ 3.5 uV |
| Leakage of the summing node in phase 1 | operating point of blocks.static | 98 pA a half moves 24.5 aC a cycle. 228 uV needs about 1 fC |
| Second integrator's floating plates in reset | fast_hot record, phase 1 | 0.05 uV a cycle |
| Q1's and Q2's nodes still moving at the phase end | fast_hot record, mean over the bs = 0 cycles | Q1 rises 12 uV between 5 ns and 2 ns before the end of phase 1, worth about 4 uV of y1 |
| Charge injection and clock feedthrough when phase 1 ends | fast_hot record, B 2 ns after p1e falls, less 0.953 of the output's move | +22 uV after a ΔVBE step and -28 uV after a VBE step, a tenth of the error |
| Common-mode feedback | fast_hot record, 101st cycle | the summing nodes' common mode is flat at 200.3 mV over the last 75 ns of phase 1 |

The one-step y2 error at fast_hot (mean 366 uV) is mostly not the second integrator's own. With the first integrator's reset level read from the record instead of the model's R1, the mean falls to 196 uV and the rms from 900 uV to 311 uV. At fast_hot that reset level is 0.33 mV higher than R1 on average, with 1.2 mV rms (0.1 mV rms at typ), because the first integrator also rings in reset. The remaining 196 uV is open.

## What the model leaves out

- The comparator's offset, noise, hysteresis and metastability, and its kickback. A decision is exact at zero.
- Settling beyond a single pole for the second integrator, and for the first one in high-resolution mode and in blocks.static, which the temperature bench uses. blocks.full's transient drives the plates from 1 kohm sources instead of the front end and loads the first integrator with a fixed 0.5 pF, not with the second integrator, so at fast_hot its shares are ten to a hundred times too small.
- The move share m in blocks.static and blocks.full, which leave it at zero. Only the loop run gives it, and it does not fit the conversion bench's CPU budget.
- The gain's dependence on the output level across the swing. One small-signal gain at the integrating level is used.
- The common-mode loops and any constant charge that a mismatch or a layout asymmetry puts into one half each cycle, other than the plate leakage at the reset level.
- Charge injection and clock feedthrough of the switches.
- The settling of the first integrator's reset level and of the second integrator's input.
- Mismatch: the block runs are nominal unless signoff runs them with samples.
- In transfer, the second integrator's leak acting on the mean of y1 (below 1e-6 with both leaks near 1e-3).
- The noise estimate's shape: brick-wall bands for the second integrator and the diodes, the whole C_X1 at the reset sample although the common-mode feedback capacitors join the summing node only in phase 1 (which overstates the opamp's share), the same C_X1 in the kT/C term in place of the node's reset capacitance and those capacitors' own kT/C (which nearly balance), and no noise folded from above the bands.
