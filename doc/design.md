# Design notes

The sensor converts the ratio μ = αΔVBE / (VBE + αΔVBE) of two npn13G2 diodes into a bitstream with a second-order switched-capacitor modulator, and a sinc2 decimator turns a conversion of N cycles into a code. Both integrators are pseudodifferential and reset in unity gain through a level-shift capacitor, so every switch sits near ground or near the supply.

## Integrator

Each half of an integrator has its summing node X, an integrating capacitor C2 between a floating plate B and the output, and a level-shift capacitor CLS.

- In the integrating phase the switch SB joins B to X, and C2 integrates the charge that the input capacitors bring. CLS is charged between vrref (about VDD - 0.3 V) and vcmi (about 0.2 V) by a PMOS and an NMOS switch.
- In the reset phase SB opens and C2 keeps its charge. CLS is placed between the output and X, so the opamp settles in unity gain with its output at V_R = vcmi + (vrref - vcmi), near the supply. The floating plate B then sits at V_R - Vout + vcmi, which is never below X while the output stays under V_R.

SB is a T switch. Its middle node is held at vcmi in reset, because joining CLS steps X down by CLS / (CLS + C_X) of the distance from the output to V_R, below ground for a few nanoseconds, and a single open switch would then conduct charge off C2.

The input capacitors hang on X with no switch. Charge that reaches X in the reset phase passes through CLS and only moves V_R, which the next stage sees as an error at its own input. The first integrator's balance, and so μ, is not affected by it.

The next stage's sampling capacitor hangs on the output with no switch, so it takes C(V_R - Vout) when the output moves from its integrated value to V_R.

### Reset level of the second integrator

The second integrator resets in phase 1, while the first one integrates and its outputs fall by 0.2 V to 0.6 V from their own reset level. Through C1' that fall lifts the second integrator's reset level by C1' / CLS of the step, and the fall of the feedback plate at the end of phase 2 adds Cf VDD / CLS. A plain CLS of 1.5 pF put the level 0.1 V to 0.26 V above vrref, within 4 mV of the supply at typ, where the PMOS load of the output stage leaves saturation (conversion deck cut to 40 us, typ, schematic).

Each half of the second integrator therefore has a level shift in two parts:

- CLS (3 pF) is precharged between vrref and vcmi, as in the first integrator.
- CLB (0.5 pF) has its plates shorted in phase 2 and is joined in parallel with CLS in reset.

In reset the bank settles to

    V_R2 = vcmi + [CLS (vrref - vcmi) + C1' dV1 + Cf VDD f] / (CLS + CLB)

where dV1 is the first integrator's fall in that phase and f is 1 when the feedback plate of the half fell. CLB's share of the shift, CLB (vrref - vcmi), is about the mean of the charge that the lift brings, so V_R2 stays near vrref and follows the first integrator's step by only C1' / (CLS + CLB) = 1/7. CLS then returns to vrref with little charge to exchange, and CLB's short moves none into vcmi, so the switched load of the second integrator no longer shifts either reference. A separate, lower reference from the bias cell would have needed a new port on that cell and on every testbench that places it.

The larger bank raises the reset loop's feedback factor from 0.68 to 0.84 (computed), so the Miller capacitor is 0.65 pF. The output's reset switch is three 6 um fingers, because its gate drive shrinks as the reset level falls, and at 0.45 V below a 1.08 V supply on slow, cold MOS a single finger put a pole of 48 MHz into the reset loop (failure note on the second opamp's reset switch). The bank's low plate is precharged to vcmi and not to ground, because an off switch to ground on that plate leaks 20 nA into the summing node at fast_hot (opamp_loop2 operating point, fast_hot, schematic).

| Figure | typ | slow_cold | fast_hot |
| --- | --- | --- | --- |
| reset level, highest (int2_reset_v) | 0.881 V | 0.738 V | 0.981 V |
| reset level, lowest (int2_reset_low_v) | 0.809 V | 0.677 V | 0.903 V |
| supply less the highest reset level | 0.319 V | 0.342 V | 0.339 V |
| outputs at the end of phase 2 | 0.297 to 0.557 V | 0.315 to 0.578 V | 0.260 to 0.535 V |
| floating plate above the summing node | 0.257 V | 0.097 V | 0.351 V |
| lowest comparator gate (cmp_gate_low_v) | -0.009 V | 0.074 V | -0.064 V |

The figures are from one fast-mode conversion at each corner (conversion, schematic). opamp_loop2 steps its reset level from 0.3 V to 0.45 V below vdd, which covers these levels, and gives 56.3 dB to 63.0 dB and 60.7 to 75.0 degrees over that range at every corner in both modes (sign-off run). At the supply and temperature crossings of the three corners it gives 55.2 dB to 64.4 dB and 59.7 to 77.5 degrees (sign-off run), and at the passives crossings ss_cold_bcs and ff_hot_wcs 56.3 dB to 64.1 dB and 58.8 to 77.9 degrees (crossing run; opamp_loop2, schematic). The gain falls short of the 57 dB goal on ff MOS at 125 C in fast mode. These figures are measured with out and x held at their levels by separate DC paths, not at the reset's own operating point. With the DC loop closed through the level-shift capacitors, the phase margin falls below 55 degrees on ff transistors at 125 C, fast_hot included, and the gain below 55 dB there in high-resolution mode and at the 0.3 V level in fast mode (opamp_loop2 with one inductor in series with a source of vdd - reset_drop - vcmi across CLS and CLB, schematic, a run outside CI). The row int2_reset_margin keeps the conversion inside the stepped range.

### Common-mode feedback

Four capacitors CA per integrator sense the outputs and a capacitor CC per half injects a fixed charge. Nodes A, B, C and D carry CA from out_p, out_n, out_p and out_n.

- Reset phase: the four nodes are grounded and CC's driven plate is at ground.
- Integrating phase, running: A and B join X_p, C and D join X_n. Each summing node sees both outputs, so the feedback acts on the common mode alone. CC's driven plate is at VDD, which pulls the level down to about 0.45 VDD.
- Integrating phase, int_reset: A and C join X_p, B and D join X_n. Each half then regulates its own output to the common-mode level, so the differential state decays by C2 / (C2 + 2 CA) a cycle and the common mode settles in the same cycles.

Every one of these switches is at ground or at X. The driven plate rises as the reset phase ends, while the nodes float, and falls only after they are grounded, so its charge always reaches X.

The level settles to v = vcmi + V_R - (CC / 2 CA)(VDD - vcmi) when no other charge arrives. In the second integrator the input capacitors bring C(V_R1 - V1) every cycle and the feedback capacitor its share of VDD. Its CC is 80 fF, which places the outputs between 0.26 V and 0.58 V in the conversions, clear of ground and at least 0.09 V below the reset level (conversion, every corner, schematic).

## Phases

The clock generator makes two non-overlapping early phases and copies of them delayed through an RC by about 1.4 ns at typ. Switches on a summing node use the early phases, so they open before any driven plate moves. Driven plates (front-end plates, CC, the second integrator's feedback) move on the delayed phases.

| Signal | Meaning |
| --- | --- |
| p1e, p2e | early phases; phase 1 integrates in the first integrator, phase 2 in the second |
| p1e_b, p2e_b | complements for PMOS switches |
| p1, p2, p1_b, p2_b | delayed phases and complements |
| p1e_run, p2e_run | early phase while int_reset is low |
| p1e_rst, p2e_rst | early phase while int_reset is high |
| p1_run, p2_run | delayed phase while int_reset is low; p2_run is spare since the second integrator's feedback runs through int_reset |
| p1_rst | delayed phase 1 while int_reset is high; holds the front-end plates at rest |
| cmp_clk | comparator clock, evaluates at the fall of p2e |
| lat_en | latch enable, low during p1 |

## Loop

The first integrator takes the front end's charge in phase 1, with bs from the decision made at the end of the phase 2 before. The second integrator takes the first one's output in phase 2, when the first one resets, together with its own feedback from the same bs. In units of the front end's reference VBE + alpha dVBE, with y1 and y2 the differential outputs,

    y1[n+1] = y1[n] + a1 (mu - bs[n])
    y2[n+1] = y2[n] + a2 (y1[n+1] + r a1 (mu - bs[n])) - b2 (bs[n] - 1/2)
    bs[n+1] = y2[n+1] > 0

with a1 = 2 (VBE + alpha dVBE) C / C2 (about 0.12 V with C2 = 5 pF), a2 = C1' / C2' = 0.5 and b2 = 2 VDD Cf / C2' (about 0.07 V with Cf = 30 fF). The term r a1 (mu - bs) is the charge that the front-end plates return in phase 2. It passes through the first integrator's level-shift capacitor, moves its reset level by r = C2 / CLS (about 1.7) of its own step, and the second integrator sees that move. It only changes the second integrator's feedback, never the first integrator's balance, so mu is not affected. With these values the loop keeps y1 within 0.12 V and y2 within 0.18 V, and the sinc2 result of 256 cycles within 1.4e-4 of mu between 0.2 and 0.5 (difference equations, not circuit).

The comparator compares each output of the second integrator with the level that it had at the end of the reset phase, and that level carries C1' / (CLS + CLB) of the first integrator's step and the fall of the feedback plate. The decision is therefore

    bs[n+1] = y2[n+1] + q (y1[n+1] + r a1 (mu - bs[n-1])) - qf (bs[n-1] - 1/2) > 0

with q = C1' / (CLS + CLB) = 1/7 and qf = 2 VDD Cf / (CLS + CLB) (about 0.02 V with Cf = 30 fF). With these terms the loop keeps y1 within 0.125 V and y2 within 0.18 V, and the sinc2 result within 1.5e-4 of mu between 0.2 and 0.5 in fast mode and 1.1e-5 in high-resolution mode (difference equations, not circuit). The former 1.5 pF level shift gave q = 1/3 and 1.9e-4.

The comparator decides at the fall of p2e. The latch is transparent until p1 rises and holds bs through phase 1, so the front end never sees a decision change while it moves charge.

### Leak of the first integrator

The hold bench shows that almost all of the charge that the first integrator loses over a hold is not leakage but its opamp's finite gain. In phase 1 the summing node sits (Vout - Vq) / A away from its reset-phase level, so each phase change moves C_X times that step between C2 and the summing node's capacitance C_X (the sampling capacitors, the common-mode capacitors and the input gate). The integrator then leaks a share eps = (C_X / C2) / A of its state every cycle:

    y1[n+1] = (1 - eps) y1[n] + a1 (mu - bs[n])

In the hold bench (fast_hot, schematic, C2 = 2.5 pF) the drop of the held differential output was 1.17 to 1.20 times the summing node's phase-1 step in both modes at typ and at fast_hot, and a holder four times wider on the T switch's middle node changed the loss by 0.2 %. The leakage of the floating plates themselves, fitted in the second half of each reset phase, is about 0.1 fC/us at fast_hot.

In the loop the second integrator holds the mean of y1 at (b2 / a2) (mu - 1/2), and the leak takes eps times that out of y1 every cycle, so it shifts the density by about

    delta mu = eps (b2 / (a1 a2)) (1/2 - mu)

which the difference equations confirm (sinc2 over 256 and 1024 cycles, averaged over mu within 0.004 of each point). With b2 / (a1 a2) = 1.2 the shift is 0.28 eps at mu = 0.27, the lowest mu that a mismatch sample reaches at -40 C, and falls to zero at mu = 1/2.

The hold row takes the accuracy budget's leakage allowance of 0.5 C, which is 5.4e-4 in mu at 925 C per unit of mu, as a bound on this shift before any trim, so eps must stay below 1.9e-3. The bench holds y1 = 0.165 V after its four input cycles, and it reports the loss as C2 times half the drop of y1 a cycle, so the limit is

    charge_lost_fc <= 1.9e-3 x 5 pF x 0.165 V / 2 = 0.8 fC

at every corner in both modes. Using the worst mu with the worst corner's eps is conservative, because eps is largest at 125 C where mu is near 0.48.

A difference between the halves that does not depend on the state acts as an offset, by the expression of the next section. The bench measures it after int_reset, while the integrator holds a zero state (offset_lost_fc). At 3.4e-3 in mu for each fC, 0.16 fC that grows with temperature would use the whole allowance.

### Charge lost from the floating plates

In reset the floating plate B of each half holds C2's charge while the opamp holds the output at V_R. If a charge q leaves B during the reset phase, the half's output sits q / C2 higher in the next phase 1, as if -q had arrived from the input capacitors. With y1 = out_p - out_n (a bs = 1 cycle brings +C VBE into x_p and lowers out_p, which is the a1 (mu - 1) step), the losses q_p and q_n of the two halves add (q_p - q_n) / C2 to y1 in each cycle:

    y1[n+1] = y1[n] + a1 (mu - bs[n]) + (q_p - q_n) / C2

y1 stays bounded, so the mean of its increments is zero, and with a1 = 2 (VBE + alpha dVBE) C / C2 the bitstream density becomes

    mean(bs) = mu + (q_p - q_n) / (2 C (VBE + alpha dVBE))

with C = 0.25 pF. The density rises when the p half loses more. A loss common to both halves cancels to first order. A loss that grows with the half's own output acts as a leak on the integrator instead, which this expression leaves out. The temperature bench takes q as the current leaving each plate at its reset level, times the reset phase (250 ns in fast mode, 1 us in high-resolution mode).

### Settling

A step that is left short by a share s at the end of its phase reaches the integrating capacitor as (1 - s) of its charge. Equal shares on the VBE and the delta-VBE steps cancel in the balance. The front end's share f, the part of the delta-VBE kick still on Q1's node at the end of phase 1, shortens only the delta-VBE charge and moves mu by about mu (1 - mu) f, and unequal shares of the first integrator by mu (1 - mu) (s_VBE - s_dVBE).

The accuracy budget allows 0.2 C for finite gain, settling and charge injection, 2.2e-4 in mu at 925 C per unit of mu. We give settling half of it, so the row model_settling holds the model's shift of mu by settling at or below 1.1e-4 in either mode at every corner. The resolution bench prints it as settling_shift_mu, from the model's transfer at the corner's operating point with the settling terms on and off. Its front-end share comes from the time constant of Q1's node in an AC run, and its integrator shares from the single-pole estimate, because the settling transient would take the bench past its CPU budget. That transient, run by the conversion bench's block runs, leaves 1e-4 to 4e-4 of a step, which moves mu by about 5e-5 at typ (model notes, Block runs). The row is therefore mostly a bound on the front end, whose time constant of 4.7 ns to 7.9 ns at the three corners (12.8 ns at ss, 1.08 V, 125 C) leaves 1e-8 of the kick or less. A closed-loop transient with the front end on the plates shows the first integrator still ringing at the end of phase 1 at fast_hot, 2.1e-3 and 2.2e-3 of the two steps with a 2 ns step limit (failure note on the ringing). Equal shares cancel, and their difference of about 1e-4 moves mu by about 2.5e-5, but a single-pole estimate cannot see the ring, so the row does not bound it and the ring stays listed as open.

## Cells

| Cell | Ports |
| --- | --- |
| bias | ibias mode_q vbp_fe vbp_op vcmi vrref vdda vssa |
| frontend | pl_vbe_p pl_vbe_n pl_dvbe_p pl_dvbe_n vbe1 vbe2 bs p1_run p1_rst p2 vbp_fe vdda vssa |
| integrator1 | pl_vbe_p pl_vbe_n pl_dvbe_p pl_dvbe_n opout_p opout_n out_p out_n x_p x_n p1e p1e_b p2e p2e_b p1e_run p1e_rst p2_b vbp_op vcmi vrref vdda vssa |
| integrator2 | in_p in_n opout_p opout_n out_p out_n x_p x_n bs p1e p1e_b p2e p2e_b p2e_run p2e_rst p1_b p2 vbp_op vcmi vrref vdda vssa |
| comparator | in_p in_n clk q qb p1e vcmi vdda vssa |
| latch | d en q vdda vssa |
| clockgen | mod_clk int_reset p1e p1e_b p2e p2e_b p1 p1_b p2 p2_b p1e_run p1e_rst p2e_run p2e_rst p1_run p2_run p1_rst cmp_clk lat_en vdda vssa |

The summing nodes x_p and x_n are ports so that benches can reach them. The modulator leaves them open. In the modulator opout joins out, and the loop-gain benches put their probe between the two. The comparator's q is high when in_p is above in_n, and bs = q.
