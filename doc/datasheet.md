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

Min and Max are the extremes over the corners typ, slow_cold and fast_hot (and over both modes where the row says so). Typ is the typ corner. Unless the row says otherwise, every figure is from one sign-off run of the whole configuration (`signoff run signoff/tsensor.toml`, as CI runs it on a clean clone) of the circuit as it stands, in which integrator1 is simulated as its layout extracted by Magic (capacitance only) and every other block as its schematic with junction areas and wire loads. "Model" marks a figure that the Python model computes. Note that the sign-off table prints "met on the schematic" for the rows whose decks hold integrator1 as Magic's extraction, and the netlist given here is the one in those decks.

| Parameter | Conditions | Min | Typ | Max | Unit | Bench, netlist |
| --- | --- | --- | --- | --- | --- | --- |
| Temperature error after two-point trim | mean + 3σ of 12 samples, worst of both modes, -40 C to 125 C | 1.49 | 1.76 | 1.93 | C | temperature, model transfer on DC points of the schematic front end, integrator1 extracted |
| Temperature error after two-point trim | worst single sample | 1.37 | 1.66 | 1.83 | C | same runs |
| μ at -40 C | mean of 12 samples, fast mode | 0.2805 | 0.2818 | 0.2827 | | same runs |
| μ at 125 C | mean of 12 samples, fast mode | 0.4707 | 0.4747 | 0.4778 | | same runs |
| Resolution, high-resolution mode | rms of 200 seeded conversions, noise estimated from .noise | 0.036 | 0.039 | 0.046 | C | resolution, model, block runs with integrator1 extracted |
| Resolution, fast mode | rms of 200 seeded conversions, noise estimated from .noise | 0.087 | 0.087 | 0.107 | C | resolution, model, same runs |
| Conversion time, fast mode | between two VALID strobes | | 144 | | us | resolution, RTL in Icarus |
| Decimated ratio of a fast conversion against its own front end | difference in μ | 1.5e-4 | 1.6e-4 | 1.9e-4 | | conversion, transistors, integrator1 extracted |
| Decimated ratio, transistors against the model | fast conversion, magnitude | 6.1e-5 | 6.1e-5 | 1.8e-4 | | conversion, transistors with integrator1 extracted and the model from its block runs at the corner |
| Analog supply current | fast mode, 1.2 V, 27 C | | 325.8 | | uA | conversion, transistors, integrator1 extracted |
| Start-up of the first integrator's common mode | cycles to within 10 mV after the supply ramp | 23 | 23 | 29 | cycles | conversion, transistors, integrator1 extracted |
| Second integrator's reset level below VDDA | highest level over a fast conversion | 0.353 | 0.353 | 0.370 | V | conversion, transistors, integrator1 extracted |
| Lowest comparator gate | over a fast conversion | -0.027 | 0.052 | 0.104 | V | conversion, transistors, integrator1 extracted |
| First opamp, DC gain | unity-gain reset, fast mode | 58.86 | 61.87 | 62.65 | dB | opamp_loop, extracted |
| First opamp, DC gain | unity-gain reset, high-resolution mode | 60.31 | 62.94 | 63.76 | dB | opamp_loop, extracted |
| First opamp, phase margin | unity-gain reset, fast mode | 72.21 | 78.80 | 78.80 | deg | opamp_loop, extracted |
| First opamp, phase margin | unity-gain reset, high-resolution mode | 68.55 | 75.30 | 77.54 | deg | opamp_loop, extracted |
| First opamp, unity-gain frequency | unity-gain reset, fast mode | 8.55 | 11.02 | 13.21 | MHz | opamp_loop, extracted |
| First opamp, unity-gain frequency | unity-gain reset, high-resolution mode | 5.07 | 6.03 | 6.82 | MHz | opamp_loop, extracted |
| Second opamp, DC gain | out and x held at their reset levels by separate DC paths, not at the reset's own operating point; both modes, reset level 0.3 V to 0.45 V below VDDA | 56.35 | 60.39 | 63.01 | dB | opamp_loop2, schematic (integrator1 extracted as its load) |
| Second opamp, phase margin | same | 60.73 | 67.81 | 75.05 | deg | opamp_loop2, same runs |
| First integrator, charge lost a cycle | hold of 0.165 V, both modes | 0.39 | 0.47 | 0.66 | fC | hold, extracted |
| First integrator, floating plate above its summing node | hold, both modes | 0.125 | 0.263 | 0.360 | V | hold, extracted |
| Front end, settling time constant | fast and high-resolution timing | 4.74 | 6.77 | 7.87 | ns | frontend, schematic |
| Front end, clocked μ against its DC point | magnitude, both timings | 1.0e-5 | 1.8e-5 | 2.1e-5 | | frontend, schematic |
| Front end, current ratio of Q2 to Q1 | both timings | 9.958 | 9.978 | 9.981 | | frontend, schematic |
| Clock generator, gap between phases | 1.08 V and 1.32 V, -40 C and 125 C at each process corner | 3.29 | | 5.76 | ns | clockgen, schematic |
| Clock generator, delayed phase after early phase | both edges of p1 and p2, same points | 1.06 | | 2.14 | ns | clockgen, schematic |
| Clock generator, slowest output edge | 10 % to 90 % into its loads, same points | 0.177 | | 0.365 | ns | clockgen, schematic |
| Comparator, decision time for 1 mV | four input and reset levels | 0.443 | 0.662 | 1.343 | ns | comparator, schematic |
| Latch delay | | 0.151 | 0.206 | 0.324 | ns | latch, schematic |
| Logic against its reference model | 11 cases | | 0 | | failures | logic, RTL in Icarus |
| Logic outputs unknown after reset | | | 0 | | | logic_reset, RTL in Icarus |
| Stock flow, setup and hold slack | slow and fast corners, 5 % derate | | 194.7, 0.18 | | ns | flow |

Where Typ is the worst of several runs at typ (both modes, several levels), it is the lowest gain and margin, the highest charge lost, time constant and decision time, and the lowest plate margin of them. The clock generator is run only at the supply and temperature ends of each process corner, so its rows have no Typ.

The two rows of the second opamp come from opamp_loop2, which holds out and x at their levels through separate inductors, so the opamp's DC loop is open and its output stage's current imbalance flows into the fixture. With the DC loop closed through the level-shift capacitors (one inductor in series with a source of vdd - reset_drop - vcmi across CLS and CLB, schematic, a run outside CI), the phase margin falls below 55 degrees on ff transistors at 125 C, fast_hot included, and the gain below 55 dB there in high-resolution mode and at the 0.3 V level in fast mode. The specification's opamp rows bind the first opamp, and the second opamp stays stable at those points. opamp_loop holds the first opamp in the same way; with its DC loop closed, its gain is 56.7 dB where the fixture gives its least (ff, 1.08 V, 125 C, fast mode, a run outside CI whose netlist of integrator1 was not recorded), above the specification's 55 dB.

## Rows of the specification

| Row | Limit | Status | Worst figure |
| --- | --- | --- | --- |
| temp_error | 2.5 C | met | 1.93 C at fast_hot |
| temp_error_stretch | 1.5 C | stretch, met at slow_cold only | 1.76 C at typ, 1.93 C at fast_hot |
| opamp_gain | at least 55 dB | met | 58.86 dB at fast_hot, fast mode |
| opamp_pm | at least 55 deg | met | 68.55 deg at fast_hot, high-resolution mode |
| conversion_typ | 0.002 | met | 1.6e-4 at typ |
| conversion | 0.002 | met | 1.9e-4 at fast_hot |
| supply_current | 500 uA | met | 325.8 uA at typ |
| cm_startup | 32 cycles | met | 29 cycles at fast_hot |
| logic_bench, logic_reset | 0 | met | 0 |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | met | 0, 194.7 ns, 0.18 ns |
| resolution_hires | 0.05 C | met | 0.046 C at fast_hot (model, .noise estimate) |
| resolution_hires_stretch | 0.02 C | stretch, missed | 0.036 C at slow_cold to 0.046 C at fast_hot |
| resolution_fast | 0.3 C | met | 0.107 C at fast_hot (model, .noise estimate) |
| conversion_time_fast | 150 us | met | 144 us (RTL in Icarus) |
| model_agreement_typ | 0.002 | met | 6.1e-5 at typ |
| model_agreement | 0.002 | met | 1.8e-4 at fast_hot |

A stretch row is printed and gates nothing. Every binding row is met at the three corners. The temperature error comes from DC points of the transistor front end with mismatch, passed through the model's transfer (finite gain, settling and the floating plates' leakage at the corner); it leaves out the offset of the common-mode feedback's mismatch. The resolution comes from the model, whose clocked noise is an estimate from .noise. The model's own goal of 6e-4 against the transistors is met at every corner. Its goal of half the ideal charge balance's difference is not: the model is one to three fast-mode codes from the transistors and the ideal balance three or four, so the share is 0.25, 0.67 and 1.0.

The first opamp's rows hold at every supply and temperature end of each process corner (57.6 dB and 66.8 degrees at the lowest, ff, 1.08 V, 125 C), and so do the first integrator's phase-1 margin and settling, the front end's time constant and the comparator's decision (figures in the README). The crossings of the passives' corners against the transistors' are in the notes on the corner crossings.

signoff/pending also holds these project figures: the conversion at slow_cold keeps a floating plate of the first integrator only 0.063 V above its summing node against the project's 0.1 V (0.225 V at typ, 0.294 V at fast_hot); the second opamp's gain is 56.35 dB at fast_hot against the project's 57 dB goal on opamp_loop2's fixture, and the first opamp's 56.7 dB at the reset's own operating point is below that goal too; and the conversion's CPU time is above its goal.

The comparator's reset switch leaks 21 nA through its channel with its gate node at -0.16 V and 125 C, and keeps 0.58 of the gate difference over a fast-mode phase 2 (reset_switch, fast_hot, schematic). No decision is lost at the lowest gate level of the conversion.

## Curves

The curves are drawn by doc/datasheet.py (`make datasheet`) from signoff run folders, and never from a simulation of their own. Each plot names the folder it read in its lower margin. Those below are drawn from the sign-off run that gives the tables above (`make datasheet RUNS=build/signoff/tsensor`).

### Temperature error

![Temperature error after two-point trim](datasheet/temperature_error.png)

Error after the two-point trim of every mismatch sample, 12 a corner, in both modes at the corner's supply (temperature bench, `signoff sim signoff/tsensor.toml temperature --corner typ,slow_cold,fast_hot --samples 12`, integrator1 extracted). Each sample's DC points pass through the model's transfer with gain, settling and capacitors from operating-point and AC block runs at the corner. The dashed lines are the specification's limit and the dotted lines its stretch row. Mean + 3σ is 1.76 C, 1.49 C and 1.93 C. The worst sample at every corner is seed 2, and its error is largest at -40 C.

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

integrator1 is 276.3 um by 375.4 um (103707 um²). Its own configuration (`signoff run signoff/integrator1.toml`) finds no DRC violation, matches 122 devices and 22 ports in LVS and extracts 2013 fF of wiring capacitance. The other blocks are not drawn yet.
