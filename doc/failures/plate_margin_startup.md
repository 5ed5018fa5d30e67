# Hold bench's plate margin set by the start-up

## What the runs showed

The fast conversion at slow_cold keeps the first integrator's floating plates only 0.060 V above their summing nodes, and the hold bench gives 0.092 V there (fast mode, integrator1 extracted). To raise the margin, the common-mode injection capacitor CC was varied and the hold bench read in each reset phase (slow_cold, fast mode, schematic, with the new opamp):

| CC a side | Hold bench's figure | Lowest margin while the state is held | Lower output in phase 1 |
| --- | --- | --- | --- |
| 0.6 pF, old opamp | 0.101 V | 0.171 V | 0.33 V |
| 0.47 pF | 0.095 V | 0.095 V | 0.44 V |
| 0.6 pF | 0.121 V | 0.188 V | 0.33 V |
| 0.67 pF | 0.111 V | 0.219 V | 0.27 V |
| 0.74 pF | 0.102 V | 0.238 V | 0.20 V |

## Cause

The bench's figure is the lowest margin over every reset phase after the first two, and with 0.6 pF or more it comes from the third reset phase after the supply ramp, while the common mode is still climbing. The conversion judges only its own reset phases, where the margin is the reset level less the higher output of phase 1. CC sets that output's common mode near vrref + vcmi - (CC / 2CA)(vdda - vcmi), so a larger CC lowers the integrating level and raises the margin in steady operation, and the bench's own figure does not follow.

## Fix

CC is 0.67 pF a side (14.9 um units), which lowers the integrating level by about 60 mV at 1.08 V and raises the held-state margin by 48 mV against the old circuit. The lower output then sits near 0.27 V at slow_cold with the hold's state. The charge lost at ff, 1.08 V, 125 C, where that knee matters most, is 0.55 fC and 0.52 fC in the two modes (hold, schematic, 21 um nulling resistor) and 0.68 fC and 0.67 fC with the final layout extracted, against 0.64 fC and 0.71 fC before. A project row now bounds the conversion's own plate margin at 0.1 V. With the layout extracted the hold bench gives 0.114 V (fast mode) and 0.253 V (high-resolution mode) at slow_cold, against 0.092 V before, and 0.153 V and 0.235 V at ss, 1.08 V, 125 C. The conversion has not been run with this change.
