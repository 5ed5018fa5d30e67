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

## Fix, and what the conversion showed

CC went to 0.67 pF a side (14.9 um units), which raised the hold bench's held-state margin by 48 mV at slow_cold. The conversion then showed two things (conversion bench, integrator1 extracted, Q1 at 10 uA, nulling resistor 24 um):

| CC a side | Plate margin at slow_cold | Lowest plate | Common mode within 10 mV at fast_hot |
| --- | --- | --- | --- |
| 0.6 pF, old opamp | 0.044 V | b1_n | 30 cycles |
| 0.67 pF | 0.075 V | b1_n | 33 cycles |

The margin rose, but not to the project's 0.1 V, and the common mode now starts 0.23 V below its lower final level and took 33 cycles at fast_hot against the specification's 32. Over the conversion the two halves' plates differ widely (b1_p has a median margin of 0.18 V, b1_n 0.29 V, but b1_n falls to 0.075 V in about one reset phase in twenty), so the lowest figure is set by the first integrator's differential swing as well as by its common mode. CC went back to its earlier ratio to CA (now 0.75 pF against 0.62 pF, failure note on the common mode's decay at fast_hot). The conversion's plate margin row stays open in signoff/pending with these runs. Raising it further needs either a reset level further above the integrating range or a smaller differential swing of the first integrator, and each of these moves other rows (the second integrator's reset margin shares vrref, and a larger C2 slows phase 1).
