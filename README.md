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

The first integrator is drawn and extracted (capacitance only). In the runs below it is simulated as Magic's extraction wherever the table says extracted, and every other block as its schematic with junction areas. Every figure in the table is from one sign-off run of the whole configuration (`signoff run signoff/tsensor.toml`, as CI runs it on a clean clone) of the circuit as it stands: the 26.5 um nulling resistor, common-mode capacitors of 0.62 pF and injection capacitors of 0.75 pF in the first integrator, Q1 at 10 uA and the transistor-level clock generator.

![First integrator layout](doc/integrator1_layout.png)

| Figure | Value | Bench, corner, netlist |
| --- | --- | --- |
| Decimated ratio of a fast conversion, error against its own front end | 1.6e-4 (ratio 0.36285, μ 0.36269); 1.5e-4 at slow_cold and 1.9e-4 at fast_hot | conversion, typ, slow_cold, fast_hot, integrator1 extracted |
| Analog supply current, fast mode, 1.2 V, 27 C | 325.8 uA | conversion, typ, integrator1 extracted |
| First integrator's common mode within 10 mV, cycles from the end of the supply ramp | 23, 24 and 29 | conversion, typ, slow_cold, fast_hot, integrator1 extracted |
| Floating plates above their summing nodes over the conversion | 0.225 V; 0.063 V at slow_cold, 0.294 V at fast_hot | conversion, same runs |
| Supply less the second integrator's highest reset level | 0.353 V, 0.365 V, 0.370 V | conversion, same runs |
| Lowest comparator gate | 0.052 V, 0.104 V, -0.027 V | conversion, same runs |
| CPU time of a conversion | 2032 s (34 min) at typ, 2070 s at slow_cold, 2028 s at fast_hot, beside the sign-off run's other simulations | conversion, same runs |
| Temperature error after the two-point trim, mean + 3 sigma of 12 samples | 1.76 C, 1.49 C, 1.93 C (stretch 1.5 C met at slow_cold only) | temperature, typ, slow_cold, fast_hot: model transfer on DC points of the schematic front end, block runs with integrator1 extracted |
| Resolution, high-resolution mode, rms of 200 seeded conversions | 0.039 C, 0.036 C, 0.046 C (stretch 0.02 C missed) | resolution, typ, slow_cold, fast_hot: model, noise estimated from .noise, block runs with integrator1 extracted |
| Resolution, fast mode | 0.087 C, 0.088 C, 0.107 C | resolution, same runs |
| Fast-mode conversion, VALID to VALID | 144 us | resolution, RTL in Icarus |
| Model's settling shift of μ, either mode | 2.3e-10 to 2.7e-10 | resolution, same runs |
| Decimated ratio, model against transistors, fast conversion | 6.1e-5 (model 0.36279, transistors 0.36285); 1.2e-4 at slow_cold, 1.8e-4 at fast_hot; the ideal charge balance 2.4e-4, 1.8e-4, 1.8e-4 | conversion, typ, slow_cold, fast_hot: the model from its block runs at the corner, integrator1 extracted |
| First opamp, low-frequency gain in reset | 58.9 to 63.8 dB at the corners; 57.6 dB at the lowest crossing (ff, 1.08 V, 125 C, fast mode) | opamp_loop, every corner and every supply and temperature crossing, both modes, integrator1 extracted |
| First opamp, phase margin in unity-gain reset | 68.5 to 78.8 degrees at the corners; 66.8 degrees at the lowest crossing (ff, 1.08 V, 125 C, high-resolution mode) | opamp_loop, same runs |
| First integrator, phase margin in phase 1 with the front end on its plates | 65.3 degrees (ff, 1.08 V, 125 C, bs = 1, high-resolution mode) to 87.1 degrees | phase1_loop, every corner and crossing, both modes, both bits, integrator1 extracted |
| First integrator, share of a delta-VBE step and of a VBE step left at the end of phase 1 | 3.8e-5 and 2.7e-5; 8.6e-5 and 2.2e-5 at slow_cold, 2.0e-5 and 6.3e-5 at fast_hot, 8.8e-5 and 9.2e-5 at ff, 1.08 V, 125 C | settling, fast mode, 2 ns step limit, integrator1 extracted |
| Second opamp, gain and phase margin with out and x held at their reset levels by separate DC paths (not the reset's own operating point), reset level 0.3 V to 0.45 V below vdda | 56.3 to 63.0 dB, 60.7 to 75.0 degrees | opamp_loop2, every corner, both modes, schematic |
| Second opamp, same fixture, at the supply and temperature crossings of each corner | 55.2 to 64.4 dB, 59.7 to 77.5 degrees | opamp_loop2, every corner at 1.08 V and 1.32 V, -40 C and 125 C, both modes, schematic |
| Comparator decision for 1 mV, over the input levels and the supply and temperature crossings | 0.41 to 1.34 ns, no wrong decision | comparator, every corner, schematic |
| Gate difference kept by the comparator's reset switch over a fast-mode phase 2, gates at -0.16 V | 0.58 at fast_hot (0.99 and 1.00 at typ and slow_cold) | reset_switch, every corner, schematic |
| Charge lost a cycle over a hold of 0.165 V | 0.39 to 0.66 fC; 0.69 fC at ff, 1.08 V, 125 C | hold, every corner and that crossing, both modes, extracted |
| Floating plate margin over a hold | 0.125 V (slow_cold, fast mode) to 0.360 V; 0.155 V at ss, 1.08 V, 125 C | hold, same runs and that crossing |
| Front-end settling time constant | 4.7 to 7.9 ns; 12.8 ns at ss, 1.08 V, 125 C | frontend, every corner, both timings, schematic |
| Clocked μ against the DC point | 1.0e-5 to 2.1e-5; 2.6e-5 at ss, 1.08 V, 125 C | frontend, same runs |
| First integrator's layout | 276.3 x 375.4 um (103707 um²), DRC clean, 122 devices and 22 ports matched in LVS, 2013 fF of wiring | integrator1 configuration |
| Logic against its reference model | 0 failures in 11 cases | logic |
| Logic outputs unknown after reset | 0 | logic_reset |
| Stock flow: violations, setup and hold slack | 0, 194.7 ns, 0.18 ns | flow (slow and fast corners, 5 % derate) |

opamp_loop2 holds the second opamp's out and x at their levels through separate inductors, so the opamp's DC loop is open and its output stage's current imbalance flows into the fixture. With the DC loop closed through the level-shift capacitors (one inductor in series with a source of vdd - reset_drop - vcmi across CLS and CLB, schematic, a run outside CI), the phase margin falls below 55 degrees on ff transistors at 125 C, fast_hot included, and the gain below 55 dB there in high-resolution mode and at the 0.3 V level in fast mode. opamp_loop holds the first opamp in the same way. The specification's opamp rows bind that drawn first opamp, and it meets them at the reset's own operating point as well, with 56.7 dB where the fixture gives its least gain (ff, 1.08 V, 125 C, fast mode; opamp_loop with its DC loop closed, a run outside CI whose netlist of integrator1 was not recorded), which is below the project's 57 dB goal that the fixture shows met (signoff/pending).

The conversion's CPU time is dominated by evaluating the PSP models of 306 MOS devices (84 of them in the clock generator) at about 1100 time points a modulator cycle, over 300 cycles. Every binding row that has a bench is met at the three corners. The temperature error comes from DC points of the transistor front end with mismatch, passed through the model's transfer with the corner's gain, settling and capacitors. The resolution rows come from the model, whose clocked noise is an estimate from .noise, since ngspice simulates none. The model's agreement rows and its goal of 6e-4 are met at every corner. Its difference from the transistors is one to three fast-mode codes (6.1e-5 each) and the ideal charge balance's three or four, so its share of the latter (goal 0.5) is 0.25, 0.67 and 1.0 and stays listed in signoff/pending, with the conversion's plate margin at slow_cold, the gain goals of both opamps and the conversion's CPU goal. The crossings of the passives' corners against the transistors' are in doc/crossings.md.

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
