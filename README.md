# cool-tally

cool-tally is a die temperature sensor for a power-management chip on IHP SG13G2. It runs from the 1.2 V core rail and gives a 19-bit code of the ratio μ = αΔVBE / (VBE + αΔVBE) of two npn13G2 diodes (four instances each), which a two-point trim turns into temperature. A fast mode (2 MHz, 256 cycles) feeds thermal shutdown and load derating, and a high-resolution mode (500 kHz, 1024 cycles, opamp bias halved) serves calibration.

The converter is a second-order switched-capacitor delta-sigma modulator whose pseudodifferential integrators reset in unity gain through a level-shift capacitor. Every switch then sits near ground or near the supply, so the modulator stays linear at 1.08 V on a slow, cold die. A StrongARM comparator and a latch close the loop, and a sinc2 decimator in SystemVerilog gives the code.

```
 IBIAS 5 uA --> bias --------------------------------------- mode_q
                 | unit currents    | opamp bias (halved in high resolution)
                 v                  v
             frontend ==========> integrator1 ===> integrator2 ===> comparator --> latch --+--> bs
             Q1 10 uA, Q2 100 uA  unity-gain reset  feedback from bs  StrongARM     holds bs  |
             PMOS samplers        level-shifted     unity-gain reset                in phase 1|
                 ^                  ^                   ^                ^             ^      |
                 +------------------+------ phases -----+----------------+-- clockgen -+      |
                                                                  mod_clk, int_reset          |
 CLK 4 MHz, RST_N, EN, MODE, thresholds --> tsensor_logic: divider, sequencer, sinc2 <--------+
                                            DOUT[18:0], DOUT_MODE, VALID, OT, FAULT
```

## Results

The first integrator is drawn and extracted (capacitance only). In the runs below it is simulated as Magic's extraction wherever the table says extracted, and every other block as its schematic with junction areas.

![First integrator layout](doc/integrator1_layout.png)

| Figure | Value | Bench, corner, netlist |
| --- | --- | --- |
| Decimated ratio of a fast conversion, error against its own front end | 4.1e-4 (ratio 0.36310, μ 0.36269); 5.2e-4 at slow_cold and 8.8e-4 at fast_hot before the clock generator and the front end changed | conversion, typ, slow_cold, fast_hot, integrator1 extracted |
| Analog supply current, fast mode, 1.2 V, 27 C | 323.6 uA (267.8 uA with Q1 at 5 uA) | conversion, typ, integrator1 extracted |
| First integrator's common mode within 10 mV, cycles from the end of the supply ramp | 26, 27 and 30 | conversion, typ, slow_cold, fast_hot, integrator1 extracted |
| Floating plates above their summing nodes over the conversion | 0.210 V; 0.060 V at slow_cold, 0.278 V at fast_hot | conversion, same runs |
| Second integrator's reset level below vdda | 0.349 V, 0.366 V, 0.354 V | conversion, same runs |
| Lowest comparator gate | 0.036 V, 0.114 V, -0.026 V | conversion, same runs |
| CPU time of the typical conversion | 1917 s (32 min) with the transistor-level clock generator, beside other simulations; 2126 s before, three conversions and a bench run side by side | conversion, typ |
| Temperature error after the two-point trim, mean + 3 sigma of 12 samples | 1.75 C, 1.46 C, 1.91 C (stretch 1.5 C met at slow_cold only) | temperature, typ, slow_cold, fast_hot: model transfer on DC points of the schematic front end, block runs with integrator1 extracted |
| Resolution, high-resolution mode, rms of 200 seeded conversions | 0.037 C, 0.032 C, 0.043 C (stretch 0.02 C missed) | resolution, typ, slow_cold, fast_hot: model, noise estimated from .noise, block runs with integrator1 extracted |
| Resolution, fast mode | 0.083 C, 0.076 C, 0.100 C | resolution, same runs |
| Fast-mode conversion, VALID to VALID | 144 us | resolution, RTL in Icarus |
| Model's settling shift of mu, either mode | 9.4e-12 to 5.0e-10 (single-pole integrator shares, front-end time constant from AC) | resolution, same runs |
| Decimated ratio, model against transistors, fast conversion | 2.4e-4 (model 0.36291, transistors 0.36316); 3.1e-4 at slow_cold, 7.3e-4 at fast_hot; the ideal charge balance 3.7e-4, 5.5e-4, 6.7e-4 | conversion, typ (signoff sim), slow_cold and fast_hot (the model's block runs on the conversion records of the sign-off run, same netlists), integrator1 extracted |
| First opamp, low-frequency gain in reset | 58.9 to 63.8 dB; 57.6 dB at the lowest crossing (ff, 1.08 V, 125 C) | opamp_loop, every corner and every supply and temperature crossing, both modes, integrator1 extracted |
| First opamp, phase margin in unity-gain reset | 68.7 to 79.6 degrees; 67.0 degrees at the lowest crossing (ff, 1.08 V, 125 C, high-resolution mode) | opamp_loop, same runs |
| First integrator, phase margin in phase 1 with the front end on its plates | 64.3 degrees (ff, 1.08 V, 125 C, bs = 1, high-resolution mode) to 89.6 degrees | phase1_loop, every corner and crossing, both modes, both bits, integrator1 extracted |
| First integrator, share of a delta-VBE step and of a VBE step left at the end of phase 1 | 5.5e-5 and 3.6e-5; 4.5e-5 and 1.8e-5 at slow_cold, 1.2e-5 and 1.2e-5 at fast_hot, 9.5e-5 and 9.2e-5 at ff, 1.08 V, 125 C | settling, fast mode, 2 ns step limit, integrator1 extracted |
| Second opamp, gain and phase margin in unity-gain reset, reset level 0.3 V to 0.45 V below vdda | 56.4 to 63.0 dB, 60.8 to 75.0 degrees | opamp_loop2, every corner, both modes, schematic |
| Second opamp at the supply and temperature crossings of each corner | 55.2 to 64.4 dB, 59.7 to 77.5 degrees | opamp_loop2, every corner at 1.08 V and 1.32 V, -40 C and 125 C, both modes, schematic |
| Comparator decision for 1 mV, over the input levels and the supply and temperature crossings | 0.41 to 1.33 ns, no wrong decision | comparator, every corner, schematic |
| Gate difference kept by the comparator's reset switch over a fast-mode phase 2, gates at -0.16 V | 0.58 at fast_hot (0.99 and 1.00 at typ and slow_cold) | reset_switch, every corner, schematic |
| Charge lost a cycle over a hold of 0.165 V | 0.39 to 0.65 fC; 0.68 fC at ff, 1.08 V, 125 C | hold, every corner and that crossing, both modes, extracted |
| Floating plate margin over a hold | 0.114 V (slow_cold, fast mode) to 0.429 V; 0.153 V at ss, 1.08 V, 125 C | hold, same runs and that crossing |
| Front-end settling time constant | 4.7 to 7.9 ns; 12.8 ns at ss, 1.08 V, 125 C | frontend, every corner, both timings, schematic |
| Clocked μ against the DC point | 1.0e-5 to 2.1e-5; 2.6e-5 at ss, 1.08 V, 125 C | frontend, same runs |
| First integrator's layout | 276.3 x 372.0 um (102780 um²), DRC clean, LVS matched | integrator1 configuration |
| Logic against its reference model | 0 failures in 11 cases | logic |
| Logic outputs unknown after reset | 0 | logic_reset |
| Stock flow: violations, setup and hold slack | 0, 194.7 ns, 0.18 ns | flow (slow and fast corners, 5 % derate) |

The conversion's CPU time is dominated by evaluating the PSP models of 306 MOS devices (84 of them in the clock generator, 116 before it was built from transistors) at about 1100 time points a modulator cycle, over 300 cycles. Every binding row that has a bench is met at the three corners. The temperature error comes from DC points of the transistor front end with mismatch, passed through the model's transfer with the corner's gain, settling and capacitors. The resolution rows come from the model, whose clocked noise is an estimate from .noise, since ngspice simulates none. The model's agreement rows are met at every corner. Its two goals (6e-4, and half the ideal balance's difference) are missed at fast_hot and stay listed in signoff/pending, with the first integrator's ringing at fast_hot, the conversion deck's step limit and the misses of the corner crossings (doc/crossings.md).

## Set-up

The project needs ngspice 45 with XSPICE and its d_cosim co-simulation, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts ($FLOW_HOME), the IHP SG13G2 kit in $PDK_ROOT, Python 3.11 with the packages in requirements.txt, and the project's sign-off command `signoff`. signoff judges every row; only a last line of SIGNOFF PASS is signed off.

Build everything (gm/ID tables, the logic compiled for co-simulation, the first integrator's layout) and run one fast-mode conversion at the typical corner, which prints the code and the ratio among its figures:

    make all && signoff sim signoff/tsensor.toml conversion --corner typ

Run the tests:

    python3 -m pytest -q

CI runs `bash .ci/run`, which installs what it uses, builds, runs the tests and then `signoff run` on each configuration in signoff/.

The Python package in model/tsensor has three parts: tsensor.model (the modulator's difference equations, the block runs that give their parameters, the agreement with a transistor conversion, and the decimator's reference arithmetic), tsensor.measure (readers of ngspice records and the figures that benches take from them) and tsensor.product (the gm/ID tables, the trim fit and the resolution estimator).

Draw the datasheet's curves from a whole sign-off run (or name other run folders, see the Makefile):

    make datasheet RUNS=build/signoff/tsensor

## Documents

- doc/datasheet.md: the sensor's datasheet, with curves drawn by `make datasheet` from sign-off run folders
- doc/design.md: the integrator, the phases, the loop and the cell ports
- doc/model.md, doc/resolution.md: the model of the modulator, its block runs and its agreement with the transistors, and the resolution bench
- doc/frontend.md, doc/clocking.md, doc/logic.md: the blocks and their benches
- doc/layout.md: the first integrator's layout
- doc/crossings.md: each block's shortest bench at the crossings of the specification's ranges (make crossings)
- doc/design_review.rst: faults found in the plan, their fixes and the runs that cover them
- doc/failures/: design failures met on the way, each with its cause and fix
