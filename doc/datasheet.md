# cool-tally die temperature sensor

cool-tally is a die temperature sensor for a power-management chip on IHP SG13G2. It runs from the 1.2 V core rail and gives a 19-bit code of the ratio μ = αΔVBE / (VBE + αΔVBE) of two npn13G2 diodes (four instances each), which a two-point trim at 25 C and 105 C turns into temperature. A second-order switched-capacitor delta-sigma modulator with unity-gain-reset integrators converts μ, and a sinc2 decimator in SystemVerilog gives the code. A fast mode (256 cycles at 2 MHz) feeds thermal shutdown and load derating, and a high-resolution mode (1024 cycles at 500 kHz, opamp bias halved) serves calibration.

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

## Pins

| Pin | Type | Direction | Level | Meaning |
| --- | --- | --- | --- | --- |
| VDDA | supply | in | 1.08 V to 1.32 V | analog supply of every block and of the modulator's input buffers |
| VSSA | supply | in | 0 V | analog ground and substrate of the diodes |
| IBIAS | analog | in | 5 uA into the pin | reference current, sunk by the bias cell's NMOS diode to VSSA |
| CLK | digital | in | CMOS | 4 MHz clock of the logic |
| RST_N | digital | in | CMOS, active low | asynchronous reset of the logic |
| EN | digital | in | CMOS | conversions run while high |
| MODE | digital | in | CMOS | 0 fast, 1 high resolution, applied at the next conversion |
| OT_THRESHOLD[18:0] | digital | in | CMOS | over-temperature threshold for fast results, in DOUT units |
| OT_THRESHOLD_HR[18:0] | digital | in | CMOS | over-temperature threshold for high-resolution results, in DOUT units |
| OT_HYSTERESIS[11:0] | digital | in | CMOS | OT clears below the threshold less this |
| DOUT[18:0] | digital | out | CMOS | result, μ times 2^18 in both modes |
| DOUT_MODE | digital | out | CMOS | mode of the result in DOUT |
| VALID | digital | out | CMOS | high for one CLK period when DOUT, DOUT_MODE, OT and FAULT are loaded |
| OT | digital | out | CMOS | over-temperature flag with hysteresis, held between results and forced by FAULT |
| FAULT | digital | out | CMOS | DOUT below 2^15 or above 3 × 2^16 (μ outside 0.125 to 0.75) |

The logic and the modulator are joined by four internal nets. mod_clk, int_reset and mode_q come from the logic and enter the modulator through kit buffers on VDDA, so they must swing from VSSA to VDDA. bs is the latch's output on VDDA and is sampled by the logic where mod_clk falls. The modulator also brings out vbe1, vbe2, out1_p, out1_n, out2_p, out2_n and the summing nodes x1_p, x1_n, x2_p, x2_n for the testbenches. On the die the summing nodes are left open and the others carry no load.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
| --- | --- | --- | --- | --- |
| Supply VDDA | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Bias current IBIAS | | 5 | | uA |
| Clock CLK | | 4 | | MHz |

The sign-off corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives and HBT wcs) and fast_hot (ff, 1.32 V, 125 C, bcs). The testbenches that place the bias cell feed IBIAS from a 5 uA source on the supply with 10 MΩ in parallel. No tolerance of IBIAS has been simulated.

| Mode | MODE | Modulator clock | Reset cycles | Conversion cycles | One conversion | Opamp bias |
| --- | --- | --- | --- | --- | --- | --- |
| fast | 0 | CLK / 2, 2 MHz | 32 | 256 | 288 cycles, 144 us | full |
| high resolution | 1 | CLK / 8, 500 kHz | 32 | 1024 | 1056 cycles, 2.112 ms | halved |

The cycle counts are those of the sequencer in module tsensor_logic, checked against the reference model by the logic testbench. Conversions follow one another while EN is high. MODE is registered at the start of a conversion, so a change in the middle of one applies to the next.

Temperature follows from T = A μ + B with μ = DOUT / 2^18. A and B are fitted for each part and each mode from conversions at 25 C and 105 C at 1.2 V.

## Electrical characteristics

Min and Max are the extremes over the corners typ, slow_cold and fast_hot (and over both modes where the row says so). Typ is the typ corner. Unless the row says otherwise, every figure is from the sign-off run of the whole configuration (`signoff run signoff/tsensor.toml`), in which integrator1 is simulated as its layout extracted by Magic (capacitance only) and every other block as its schematic with junction areas and wire loads. "Model" marks a figure that the Python model computes. Note that the sign-off table prints "met on the schematic" for the rows whose decks hold integrator1 as Magic's extraction, and the netlist given here is the one in those decks.

| Parameter | Conditions | Min | Typ | Max | Unit | Bench, netlist |
| --- | --- | --- | --- | --- | --- | --- |
| Temperature error after two-point trim | mean + 3σ of 12 samples, worst of both modes, -40 C to 125 C | 1.46 | 1.75 | 1.91 | C | temperature, model transfer on DC points of the schematic front end, integrator1 extracted |
| Temperature error after two-point trim | worst single sample | 1.36 | 1.65 | 1.81 | C | same runs |
| μ at -40 C | mean of 12 samples, fast mode | 0.2804 | 0.2816 | 0.2824 | | same runs |
| μ at 125 C | mean of 12 samples, fast mode | 0.4708 | 0.4748 | 0.4778 | | same runs |
| Resolution, high-resolution mode | rms of 200 seeded conversions, noise estimated from .noise | 0.032 | 0.037 | 0.043 | C | resolution, model, block runs with integrator1 extracted |
| Resolution, fast mode | rms of 200 seeded conversions, noise estimated from .noise | 0.076 | 0.083 | 0.100 | C | resolution, model, same runs |
| Conversion time, fast mode | between two VALID strobes | | 144 | | us | resolution, RTL in Icarus |
| Decimated ratio of a fast conversion against its own front end | difference in μ | 2.8e-4 | 2.8e-4 | 8.8e-4 | | conversion, transistors, integrator1 extracted |
| Decimated ratio, transistors against the model | fast conversion, magnitude | 2.4e-4 | 2.4e-4 | 7.3e-4 | | conversion, transistors with integrator1 extracted and the model from its block runs at the corner |
| Analog supply current | fast mode, 1.2 V, 27 C | | 323.6 | | uA | conversion, transistors, integrator1 extracted |
| Start-up of the first integrator's common mode | cycles to within 10 mV after the supply ramp | 26 | 26 | 30 | cycles | conversion, transistors, integrator1 extracted |
| Second integrator's reset level below VDDA | over a fast conversion | 0.349 | 0.349 | 0.366 | V | conversion, transistors, integrator1 extracted |
| Lowest comparator gate | over a fast conversion | -0.026 | 0.036 | 0.114 | V | conversion, transistors, integrator1 extracted |
| First opamp, DC gain | unity-gain reset, fast mode | 55.72 | 59.92 | 60.99 | dB | opamp_loop, extracted |
| First opamp, DC gain | unity-gain reset, high-resolution mode | 58.66 | 61.56 | 62.58 | dB | opamp_loop, extracted |
| First opamp, phase margin | unity-gain reset, fast mode | 59.83 | 62.99 | 62.99 | deg | opamp_loop, extracted |
| First opamp, phase margin | unity-gain reset, high-resolution mode | 60.58 | 63.51 | 63.51 | deg | opamp_loop, extracted |
| First opamp, unity-gain frequency | unity-gain reset, fast mode | 8.48 | 9.77 | 10.27 | MHz | opamp_loop, extracted |
| First opamp, unity-gain frequency | unity-gain reset, high-resolution mode | 5.40 | 6.21 | 6.70 | MHz | opamp_loop, extracted |
| Second opamp, DC gain | unity-gain reset, both modes, reset level 0.3 V to 0.45 V below VDDA | 56.35 | 60.39 | 63.01 | dB | opamp_loop2, schematic (integrator1 extracted as its load) |
| Second opamp, phase margin | same | 60.10 | 66.62 | 72.72 | deg | opamp_loop2, same runs |
| First integrator, charge lost a cycle | hold of 0.165 V, both modes | 0.34 | 0.60 | 0.66 | fC | hold, extracted |
| First integrator, floating plate above its summing node | hold, both modes | 0.092 | 0.259 | 0.366 | V | hold, extracted |
| Front end, settling time constant | fast and high-resolution timing | 9.17 | 10.74 | 13.10 | ns | frontend, schematic |
| Front end, clocked μ against its DC point | magnitude, both timings | 1.9e-5 | 3.6e-5 | 4.2e-5 | | frontend, schematic |
| Front end, current ratio of Q2 to Q1 | both timings | 9.957 | 9.977 | 9.978 | | frontend, schematic |
| Clock generator, gap between phases | | 3.35 | 4.21 | 5.82 | ns | clockgen, schematic |
| Clock generator, delayed phase after early phase | both edges of p1 and p2 | 1.07 | 1.36 to 1.40 | 2.04 | ns | clockgen, schematic |
| Clock generator, slowest output edge | 10 % to 90 % into its loads | 0.198 | 0.230 | 0.321 | ns | clockgen, schematic |
| Comparator, decision time for 1 mV | four input and reset levels | 0.446 | 0.662 | 1.325 | ns | comparator, schematic |
| Latch delay | | 0.151 | 0.206 | 0.324 | ns | latch, schematic |
| Logic against its reference model | 11 cases | | 0 | | failures | logic, RTL in Icarus |
| Logic outputs unknown after reset | | | 0 | | | logic_reset, RTL in Icarus |
| Stock flow, setup and hold slack | slow and fast corners, 5 % derate | | 194.7, 0.18 | | ns | flow |

Where Typ is the worst of several runs at typ (both modes, several levels), it is the lowest gain and margin, the highest charge lost and decision time, and the lowest plate margin of them.

## Rows of the specification

| Row | Limit | Status | Worst figure |
| --- | --- | --- | --- |
| temp_error | 2.5 C | met | 1.91 C at fast_hot |
| temp_error_stretch | 1.5 C | stretch, met at slow_cold only | 1.75 C at typ, 1.91 C at fast_hot |
| opamp_gain | at least 55 dB | met | 55.72 dB at fast_hot, fast mode |
| opamp_pm | at least 55 deg | met | 59.83 deg at fast_hot, fast mode |
| conversion_typ | 0.002 | met | 2.8e-4 at typ |
| conversion | 0.002 | met | 8.8e-4 at fast_hot |
| supply_current | 500 uA | met | 323.6 uA at typ |
| cm_startup | 32 cycles | met | 30 cycles at fast_hot |
| logic_bench, logic_reset | 0 | met | 0 |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | met | 0, 194.7 ns, 0.18 ns |
| resolution_hires | 0.05 C | met | 0.043 C at fast_hot (model, .noise estimate) |
| resolution_hires_stretch | 0.02 C | stretch, missed | 0.032 C at slow_cold to 0.043 C at fast_hot |
| resolution_fast | 0.3 C | met | 0.100 C at fast_hot (model, .noise estimate) |
| conversion_time_fast | 150 us | met | 144 us (RTL in Icarus) |
| model_agreement_typ | 0.002 | met | 2.4e-4 at typ |
| model_agreement | 0.002 | met | 7.3e-4 at fast_hot |

A stretch row is printed and gates nothing. Every binding row is met at the three corners. The temperature error comes from DC points of the transistor front end with mismatch, passed through the model's transfer (finite gain, settling and the floating plates' leakage at the corner); it leaves out the offset of the common-mode feedback's mismatch. The resolution comes from the model, whose clocked noise is an estimate from .noise. Two project goals on the model stay open: its ratio against the transistors' is 7.3e-4 at fast_hot against 6e-4, and it is 1.09 of the ideal charge balance's difference there against 0.5. At fast_hot the first integrator still rings at the end of phase 1 with the front end on its plates (about 2e-3 of a step left against the plan's 1e-4), which the model's settling run does not reproduce and the circuit does not yet mend.

Outside the three sign-off corners, a run of each block's shortest bench at five more crossings of the specification's ranges (make crossings) found these misses, which stay open:

- First opamp gain 54.62 dB at ff, 1.08 V, 125 C in fast mode, against 55 dB (opamp_loop, extracted).
- Second opamp phase margin 54.53 degrees at ss, 1.08 V, -40 C with bcs passives, fast mode, reset level 0.45 V below VDDA, against 55 degrees (opamp_loop2, schematic).
- Front-end time constant 18.65 ns at ss, 1.08 V, 125 C, against the project's 16 ns (frontend, schematic).
- The comparator testbench stopped on a time step at ss, 1.08 V, -40 C with bcs passives at one of its four level pairs.

The comparator's reset switch also leaks 74 nA through its channel with its gate node at -0.16 V and 125 C (reset_switch, fast_hot, schematic). No decision is lost at the lowest gate level of the conversion.

## Curves

The curves are drawn by doc/datasheet.py (`make datasheet`) from signoff run folders, and never from a simulation of their own. Each plot names the folder it read in its lower margin.

### Temperature error

![Temperature error after two-point trim](datasheet/temperature_error.png)

Error after the two-point trim of every mismatch sample, 12 a corner, in both modes at the corner's supply (temperature bench, `signoff sim signoff/tsensor.toml temperature --corner typ,slow_cold,fast_hot --samples 12`, integrator1 extracted). Each sample's DC points pass through the model's transfer with gain, settling and capacitors from operating-point and AC block runs at the corner. The dashed lines are the specification's limit and the dotted lines its stretch row. Mean + 3σ is 1.75 C, 1.46 C and 1.91 C. The worst sample at every corner is seed 2, whose diodes draw an area ratio about 3.8σ out, and its error is largest at -40 C.

### μ against temperature

![mu against temperature](datasheet/mu_temperature.png)

μ of the same samples at the corner's supply, with the leakage estimate included (same runs). The spread between samples is mostly the diodes' area mismatch, which the trim removes.

### First opamp loop gain

![Loop gain of the first opamp in unity-gain reset](datasheet/opamp_loop.png)

Loop gain of the first integrator's opamp in unity-gain reset, read by a Tian probe between opout and out, at the three corners in both modes (opamp_loop, integrator1 extracted, sign-off run of the whole configuration). The legend gives the unity-gain frequency and phase margin of each run.

### Resolution

![Resolution in both modes](datasheet/resolution.png)

Codes of the resolution bench's 200 seeded conversions at typ about their mean, converted to C with the sensitivity that the bench prints (resolution, typ, model with its block runs on integrator1 extracted; `signoff sim signoff/tsensor.toml resolution --corner typ,slow_cold,fast_hot`). The noise is the model's estimate from .noise, since ngspice simulates no clocked noise.

### Conversion waveforms

![One fast conversion](datasheet/conversion.png)

One fast conversion at typ from the supply ramp (conversion, transistors, integrator1 extracted, `signoff sim signoff/tsensor.toml conversion --corner typ`). The upper panel gives each integrator output at the end of its integrating phase in every cycle, and the lower panels give the waveforms and bs over 20 conversion cycles.

## Layout of the first integrator

![First integrator layout](integrator1_layout.png)

integrator1 is 276.3 um by 341.2 um (94269 um²). Its own configuration (`signoff run signoff/integrator1.toml`) finds no DRC violation, matches 122 devices and 22 ports in LVS and extracts 1821 fF of wiring capacitance. The other blocks are not drawn yet.
