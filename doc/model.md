# Modulator model

The model is the loop of the design notes (Loop) written cycle by cycle in volts of the differential outputs y1 = out1_p - out1_n and y2 = out2_p - out2_n, with the circuit's errors added: finite gain and settling of both integrators, the part of the ΔVBE kick left on the diodes, the charge lost from the floating plates and sampled noise. Its parameters are capacitances, gains and currents read from short block runs at the corner, through the header and netlist that signoff gives a command bench. The bits go through the decimator's own arithmetic (tsensor.model.decimator, the same as the RTL), so the model gives a code and a ratio like the logic does.

The code is in model/tsensor/model: loop.py (the equations), blocks.py (the block runs) and agreement.py (the model against a transistor conversion's record).

## Equations

Cycle n uses the bit b = bs[n] in both of its phases. Phase 1 ends with y1[n], phase 2 with y2[n], and the comparator decides bs[n + 1] at the end of phase 2.

The front-end plates bring the first integrator a step, in volts of y1,

    u[n] = (2 C / C2) (alpha dVBE' (1 - b) - VBE b) + (C / C2) ((1 - b) rest2 - alpha b (rest2 - rest1))

where dVBE' = dVBE (1 - f_fe). rest1 and rest2 are the moves of Q1's and Q2's nodes between the end of phase 2 and the end of phase 1, which the plates resting on a diode carry in. They are zero for DC front-end values and are taken from the record when a transistor conversion is replayed.

The integrators and the two reset levels are

    y1[n] = (1 - eps1) y1[n-1] + eps1 R1[n-1] + g1(b) u[n] + (q_p - q_n) / (C2 D1)
    R2[n] = -q (y1[n] - R1[n-1]) + qf (bs[n-1] - 1/2)
    R1[n] = -r g1(b) u[n]
    y2[n] = (1 - eps2) y2[n-1] + eps2 R2[n] + g2 (a2 (y1[n] - R1[n]) - b2 (b - 1/2))
    bs[n+1] = 1 when y2[n] - R2[n] > 0

R1 is the first integrator's differential reset level in phase 2, moved by the charge that the plates return through its level shift. R2 is the second integrator's reset level in phase 1, which the comparator's level shift takes as its zero. The coefficients are

| Coefficient | Expression |
| --- | --- |
| D1, D2 | 1 + (1 + C_X / C2) / A of each integrator |
| eps1, eps2 | (C_X / C2) / (A D), the share of the state lost a cycle |
| g1(b), g2 | (1 - s) / D, the share of a step that reaches the integrating capacitor; the first integrator has one share s for a ΔVBE step (b = 0) and one for a VBE step (b = 1) |
| r | C2 / CLS of the first integrator |
| a2, b2 | C1' / C2', 2 VDD Cf / C2' |
| q, qf | C1' / (CLS + CLB), 2 VDD Cf / (CLS + CLB) of the second integrator |
| s | from the settling transient (first integrator, fast mode, blocks.full), else exp(-t / tau) with tau = 1 / (2 pi f_u beta), beta = C2 / (C2 + C_X), t = T/2 - 10 ns |
| f_fe | min(1, alpha C / C_node) exp(-t / tau_fe), with C_node = tau_fe / R_fe |

C_X is the summing node's capacitance in the integrating phase without C2: the sampling and common-mode capacitors, the input gate and the wiring. The step of the summing node between the reset and the integrating phase, (y1 - R1) / A, moves C_X times that step out of C2 in every cycle, which is the leak of the design notes (Leak of the first integrator). Its reference is the reset level before the phase.

The ideal charge balance is the same loop with A = infinity, s = f_fe = 0, no plate loss and no noise (loop.ideal).

### Static density

loop.transfer gives the mean density in closed form for front-end values over temperature:

    mu = (A0 / (A0 + A1) + (q_p - q_n) / (C2 D1 S) + lk / 2) / (1 + lk),    lk = eps1 b2 / (a2 S)

with A0 = g1(0) alpha dVBE', A1 = g1(1) VBE and S = 2 C (A0 + A1) / C2. This is the design notes' leak shift, eps (b2 / (a1 a2)) (1/2 - mu), and plate-loss shift, (q_p - q_n) / (2 C (VBE + alpha dVBE)), solved for mu. A difference between the two settling shares moves mu by mu (1 - mu) (s(1) - s(0)). Over 100,000 cycles the loop's mean density agrees with it within 5e-5 with each term switched on alone and with all of them (tests/test_model_loop.py).

### Noise

With a seeded generator the model adds normal samples to y1 and y2 in each cycle:

    sigma_y1 = sqrt(4 k T C_X1 + 4 (C_X1 sigma_x1)^2 + F) / C2,    sigma_y2 = sqrt(4 k T C_X2 + 4 (C_X2 sigma_x2)^2) / C2'

Each half samples kT/C of its summing node and its opamp's noise sigma_x at both phase ends. F is 2 (C sigma_vbe2)^2 in a bs = 1 cycle and 2 (alpha C)^2 (sigma_vbe1^2 + sigma_vbe2^2) in a bs = 0 cycle. sigma_x, sigma_vbe1 and sigma_vbe2 come from .noise, integrated from a tenth of the modulator clock, below which the two samples of a cycle cancel, to each block's noise bandwidth (pi/2 of the closed loop's bandwidth for an opamp, 1 / (4 tau_fe) for a diode's node). ngspice does not simulate clocked noise, so every noise figure of the model is an estimate from .noise.

## Block runs

blocks.static runs two plain decks, benches/model_capacitors.sp and benches/model_loops.sp, with the header, netlist and supply of the corner. Each fixture holds its phases at static levels, as the loop-gain benches do. blocks.full adds the .noise runs on the loops deck and, in fast mode, the settling transient of benches/model_settling.sp.

| Parameter | Fixture | Analysis |
| --- | --- | --- |
| C, alpha C (VBE and ΔVBE plates) | first integrator integrating, summing nodes on 1 F through probes; a second copy in reset with its floating plates held by sources, on the same drives | AC at 10 kHz, one plate driven, current into both summing nodes, less the couplings into the other half and into the floating plates |
| C2, C_X1 | same | AC, outputs driven one at a time; the summing node driven through its own probe for C_X1 + C2 |
| C1', C2', C_X2 | second integrator integrating | AC as above |
| Cf | one cap_cmim at the size of the netlist's feedback capacitor | AC |
| A1, A2 | each integrator in unity-gain reset, outputs held at the integrating level (0.42 and 0.39 of vdd) | AC at 1 kHz, -v(opout) / v(x) |
| f_u1, f_u2 | same, at the reset levels (vdd - 0.3 V, vdd - 0.35 V) | AC at 2 MHz, f times the gain |
| CLS | first integrator in reset | AC at 1 kHz, reset level's move for a VBE plate's move, C / CLS |
| CLS + CLB | second integrator in reset | AC at 1 kHz, reset level's move for its input's move, C1' / (CLS + CLB) |
| tau_fe, R_fe | front end at rest with the first integrator in reset | AC into Q1's node at 1 kHz (R) and 2 MHz (tau from the phase) |
| q_p, q_n | first integrator in reset, floating plates held at their reset level | operating point: each plate's current times the reset phase |
| s(0), s(1) of the first integrator | first integrator with its clock generator, 28 cycles of int_reset and 2 at rest, then two phases 1 held for 0.6 us, after a ΔVBE step and after a VBE step | transient: y1 at the normal phase end against y1 at the end of the long phase |
| sigma_x1, sigma_x2, sigma_vbe1, sigma_vbe2 | loops deck at the integrating levels | .noise of the differential summing nodes and of each diode's node |

The capacitors do not depend on the mode and are read once. The loops deck runs both modes. Every AC run repeats the operating point, so the deck starts each one with source stepping, which cut it from about 380 Newton iterations to about 120.

Three readings needed care on the extracted layout:

- C2 is read through the T switch in series with it. At 1 MHz that read 0.1 % low, so the capacitors are read at 10 kHz.
- Each plate couples into the other half's summing node (5 fF of 1.77 pF for a ΔVBE plate), which takes its charge out of the differential state.
- Each plate also couples into both floating plates B (0.6 fF to 4 fF). In phase 1 B is joined to its summing node, so the AC reading counts that coupling with the sampling capacitor. In reset B floats, and the plate's return puts the same charge back into the state, so over a cycle the coupling carries nothing and is taken out. With both corrections α is 6.796 at every corner, against 6.784 read into the summing nodes alone.

The settling shares are not the single pole's. A step starts with the outputs at their reset level, about 0.4 V above their integrating level, so the opamps slew and ring, and 1e-4 to 5e-4 of a step is left 240 ns later against 1e-7 from f_u and beta. The transient needs the common mode settled: after 8 cycles of int_reset the outputs sat 0.1 V below their level in the conversion and the share at fast_hot changed sign. High-resolution mode keeps the single-pole estimate, which its four times longer phases make less wrong.

Cost, on one core of this machine: blocks.static 6.0 s of CPU for both modes (typ), blocks.full COST_FULL, almost all of it the settling transient. The transient takes blocks.full over the 60 s that was planned for it.

## Parameters at the corners

From blocks.full on the header and netlist of CI's conversion runs (integrator1 extracted by Magic in signoff's models configuration, the other blocks as schematics). Values in parentheses are high-resolution mode where they differ.

PARAMETER_TABLE

## Cross-checks against the block benches

CROSS_CHECKS

## Agreement with the transistors

agreement.record reads a conversion's record as benches/conversion.py does: the phase ends, the bits, Q1's and Q2's nodes 2 ns before the end of each phase, and the integrators' differential outputs. Three comparisons follow:

- ratios: the model's decimated ratio fed with the record's per-cycle front end, the same starting states and the same first bit, against the transistors' ratio, for the model and for the ideal charge balance;
- replay_errors: the transistors' bitstream and front end replayed through the integrators from the starting states, with the rms and worst differences of y1 at each phase-1 end and of y2 at each phase-2 end;
- step_errors: each cycle predicted from the simulated states of the cycle before, so that nothing accumulates and each equation is judged alone.

AGREEMENT

## What the model leaves out

- The comparator's offset, noise, hysteresis and metastability, and its kickback. A decision is exact at zero.
- Slewing and any settling that is not a single pole. The settling terms are below 6e-6 at every corner, so a slow tail would not show in them.
- The gain's dependence on the output level across the swing. One small-signal gain at the integrating level is used.
- The common-mode loops and any constant charge that a mismatch or a layout asymmetry puts into one half each cycle, other than the plate leakage at the reset level.
- Charge injection and clock feedthrough of the switches.
- The settling of the first integrator's reset level and of the second integrator's input.
- Mismatch: the block runs are nominal unless signoff runs them with samples.
- In transfer, the second integrator's leak acting on the mean of y1 (below 1e-6 with both leaks near 1e-3).
- The noise estimate's shape: brick-wall bands, both samples of a cycle taken as independent, and no noise folded from above the bands.
