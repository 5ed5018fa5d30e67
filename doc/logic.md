# Sensor logic

The logic (module tsensor_logic) runs from one 4 MHz clock with an asynchronous active-low reset. It divides the clock for the modulator, sequences the conversions, decimates the bitstream with a sinc2 filter and holds the result together with its range check and the over-temperature flag. mod_clk is a register output and is never used as a clock inside the logic.

## Ports

| Port | Direction | Meaning |
| --- | --- | --- |
| clk | in | 4 MHz clock |
| rst_n | in | asynchronous reset, active low |
| en | in | conversions run while high |
| mode | in | 0 fast, 1 high resolution, applied at the next conversion |
| bs | in | bitstream from the modulator's latch |
| ot_threshold[18:0] | in | over-temperature threshold for fast results, in DOUT units |
| ot_threshold_hr[18:0] | in | over-temperature threshold for high-resolution results, in DOUT units |
| ot_hysteresis[11:0] | in | ot clears below the threshold less this |
| mod_clk | out | modulator clock, high in phase 1 |
| int_reset | out | integrators held in reset while high |
| mode_q | out | mode of the conversion in progress (opamp bias) |
| dout[18:0] | out | result, μ times 2^18 |
| dout_mode | out | mode of the result in dout |
| valid | out | high for one clk when dout, dout_mode, fault and ot are loaded |
| ot | out | over-temperature flag |
| fault | out | result outside the window the front end can give |

## Timing

Phase 1 (mod_clk high) is the first integrator's integrating phase and phase 2 (mod_clk low) the second's.

| | Fast (mode 0) | High resolution (mode 1) |
| --- | --- | --- |
| mod_clk | clk/2, 2 MHz, one clk high and one low | clk/8, 500 kHz, four clk high and four low |
| Reset cycles R, int_reset high | 32 | 32 |
| Conversion cycles N, int_reset low | 256 | 1024 |
| One conversion | 288 cycles, 576 clk, 144 us | 1056 cycles, 8448 clk, 2.112 ms |

- int_reset changes only at the clk edge where mod_clk rises, because the clock generator gates the phases with it. mod_clk keeps running through the reset cycles so that the common-mode feedback of the integrators stays clocked.
- mode is registered into mode_q at the edge that starts the first reset cycle of a conversion. The divider and N follow mode_q, so a change in the middle of a conversion takes effect at the next one.
- bs is sampled at the clk edge where mod_clk falls, once in each of the N conversion cycles, which gives b[0] to b[N-1]. bs is free to change in phase 2 and in the reset cycles.
- The edge that ends the last conversion cycle loads dout, dout_mode, fault and ot together, and valid is high for the clk period that follows. The next conversion's first reset cycle starts at the same edge.

## Decimator

With h = N/2 the code is the sum of w[j] b[j], where w[j] = j for j < h and w[j] = 2h - j from h on. The weights form a triangle of area h^2, so an all-ones stream gives 2^14 in fast mode and 2^18 in high-resolution mode. dout is the code shifted left by four in fast mode and the code itself in high-resolution mode, which makes both μ times 2^18.

The RTL builds the filter as two cascaded accumulators. For each sampled bit the first adds b and the second adds the updated first, the second is copied at bit h - 1, and the code is the final second accumulator less twice that copy. The second accumulator and its copy are 19 bits wide and wrap. The difference is still exact because the code never exceeds 2^18.

The reference model in tsensor.model.decimator has both forms. Its pytest cases show that the accumulator form answers every unit impulse with w[j], which proves the two equal on any stream because both are linear, and compare them on random streams with and without the 19-bit wrap.

## Result, range check and over-temperature

- fault is set when dout is below 2^15 (μ below 0.125) or above 3 × 2^16 (μ above 0.75). A stuck comparator gives 0 or 2^18 and is caught either way.
- ot is compared with ot_threshold for a fast result and with ot_threshold_hr for a high-resolution result. It is set when dout reaches the threshold, cleared when dout is below the threshold less ot_hysteresis, and held otherwise. fault forces ot high.
- ot keeps its value between results and through a change of mode, so a hot part in high-resolution mode still shuts down.
- After reset dout, dout_mode, valid, fault and ot are 0, mod_clk is low and int_reset is high.

## Enable

en is looked at only at the end of a modulator cycle, so a low pulse shorter than a cycle has no effect.

- en low at the end of a reset cycle stops the sequencer with mod_clk low and int_reset high.
- en low at the end of a conversion cycle drops that conversion without a result. One more cycle then runs with int_reset high, so that int_reset rises with mod_clk, and the sequencer stops at its end.
- A conversion whose last cycle has ended still delivers its result.
- When en is high again, the next clk edge starts a conversion from its first reset cycle.

## Co-simulation

The wrapper tsensor_cosim fixes both thresholds at 115343 (μ = 0.44) and the hysteresis at 2048, because no bench trims the part. Its inputs are clk, rst_n, en, mode and bs, and its outputs are mod_clk, int_reset, mode_q, valid, fault, ot, dout_mode and dout[18:0], in that order and with dout from bit 18 down. `make cosim` compiles it to build/cosim/tsensor_cosim.vvp with iverilog 13, the one that ngspice's ivlng was built against.

A deck takes the logic with these lines:

```
abridge_logic_in [clk rst_n en mode bs] [d_clk d_rst_n d_en d_mode d_bs] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
alogic [d_clk d_rst_n d_en d_mode d_bs]
+ [d_mod_clk d_int_reset d_mode_q d_valid d_fault d_ot d_dout_mode
+  d_dout18 d_dout17 d_dout16 d_dout15 d_dout14 d_dout13 d_dout12 d_dout11 d_dout10
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] tsensor_logic
.model tsensor_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tsensor_cosim.vvp"]
abridge_logic_out [d_mod_clk d_int_reset d_mode_q d_valid d_fault d_ot d_dout_mode]
+ [mod_clk int_reset mode_q valid fault ot dout_mode] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
```

Things to know about it:

- The input bridge must have a single threshold. Between two thresholds it passes an unknown level, which Icarus sees as x, and a clock edge going 0, x, 1 counts as two rising edges. With in_low and in_high at 30 % and 70 % of the supply, mod_clk came out as 1 ns pulses.
- ngspice lowers the case of the path in sim_args. signoff replaces `$ROOT/...` with a lower-case link in the run folder of a plain deck, and a command bench that writes its own deck must do the same.
- A warning of mismatched XSPICE/co-simulator counts means that the image did not load, and the outputs then stay at 0. The run must be counted as failed.

The smoke deck (benches/cosim/smoke.sp) drives clk from a PULSE source through 1 kΩ, releases rst_n at 1 us and measures mod_clk and int_reset through the bridges. `make cosim-smoke` runs it in build/cosim.

## Stock flow

`python3 benches/flow.py` runs OpenROAD-flow-scripts on tsensor_logic for ihp-sg13g2 in a folder under build/ (or $SIGNOFF_DIR), with the settings below. The figures are the flow's own, after detailed routing and at the final report, worst over both corners.

| Setting | Value |
| --- | --- |
| Clock | 250 ns on clk |
| Input and output delay | 50 ns (20 % of the period), sg13g2_buf_1 driving, 10 fF load |
| Derate | set_timing_derate -early 0.95 -late 1.05 |
| Corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) |
| Hold margin | 0.1 ns |
| Clock tree | clusters of 8 at most, a buffer every 100 um |
| Tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid |
| Global routing | layer adjustment 0.3 |
| Fill | sg13g2_fill_1 and sg13g2_fill_2, no decaps |
| Core | 30 % utilisation, placement density 0.6 |

## Results

Every figure below was printed by the named bench in one run of the current RTL.

| Bench | Figure | Value |
| --- | --- | --- |
| logic | failures | 0 |
| logic | cases | 11 |
| logic_reset | unknown_outputs | 0 |
| flow | violations | 0 |
| flow | setup_slack_ns | 194.654 |
| flow | hold_slack_ns | 0.177 |
| cosim smoke | mod_clk_mhz | 2.0 |
| cosim smoke | reset_cycles | 32.0 |
| cosim smoke | first_valid_us | 144 |

The logic bench (`python3 benches/logic.py`) steps the clock-accurate model of tsensor.model.decimator and the RTL in Icarus on the same inputs and compares every output at every clk. failures counts the clk periods in which any output differs. Outside phase 1 of a conversion cycle bs is random, so a sample at the wrong edge shows. Its cases are:

- a second-order modulator at six inputs in fast mode and five in high-resolution mode
- mode toggled in the middle of a fast conversion and again in the middle of a high-resolution one
- all-ones and all-zeros streams in both modes, followed by a normal result
- ot crossing its threshold up and down in both modes, with the two thresholds apart
- fault and ot at the exact edges of the fault window and of the hysteresis band in both modes
- ot held across changes of mode
- en dropped in a conversion, in a reset, for three clk within a cycle, and in the last cycle
- rst_n asserted during a conversion

Copies of the RTL with a single change were run through the bench (sampling edge, midpoint, threshold choice, accumulator order, reset length, mode latch, the fault and hysteresis comparisons). Each change gave failures above 0.

The reset test (`python3 benches/logic_reset.py`) holds rst_n low for four clk with every input defined, releases it, runs a fast and then a high-resolution conversion, and looks at all 26 output bits for x or z at 13 points. The flow took 158 s of wall time with two cores. The smoke deck runs in about 3 s.
