# First opamp short of gain at ff, 1.08 V, 125 C

## What the runs showed

opamp_loop gave 54.62 dB in fast mode at ff, 1.08 V, 125 C against the 55 dB row (integrator1 extracted), and 55.72 dB at fast_hot's own 1.32 V. None of the three sign-off corners reaches that point, so the project now holds the gain and the phase margin in reset at the supply and temperature crossings of every corner (opamp_gain_range and opamp_pm_range, goals 57 dB and 58 degrees).

## Cause

The output stage loses gain at the lower supply. The bench holds the output at the reset level, vdd - 0.3 V, so the NMOS output device sees 0.78 V instead of 1.02 V. Operating points of the bench (schematic, fast mode, 125 C, ff):

| Supply | gm2 | gds of the NMOS | gds of the PMOS source | Second stage | First stage |
| --- | --- | --- | --- | --- | --- |
| 1.08 V | 455 uS | 10.4 uS | 6.6 uS | 28.6 dB | 26.3 dB |
| 1.32 V | 471 uS | 8.9 uS | 6.7 uS | 29.6 dB | 26.3 dB |

The first stage has gm1 = 112 uS against 2.84 uS in the mirror and 2.60 uS in the input pair.

## Attempts

Each change alone, with the 18 um nulling resistor (opamp_loop and phase1_loop, ff, 1.08 V, 125 C, fast mode, schematic, from 54.62 dB):

| Change | Gain | Phase margin in reset |
| --- | --- | --- |
| input pair L = 1.5 um | +0.45 dB | unchanged |
| mirror 6.45/3 um | +0.9 dB | -4.7 degrees |
| output NMOS 36/3 um | +1.0 dB | -7.2 degrees |
| PMOS source 96/2 um | +1.1 dB | unchanged |
| PMOS source 144/3 um | +1.7 dB | unchanged |
| output NMOS 48/3 um and PMOS source 224/4 um | +4.1 dB | -4.0 degrees |

The last one left 9.4e-4 of a step at fast_hot in the settling bench (schematic), 6.7e-4 with the NMOS alone and 1.6e-4 with the PMOS alone, so the output NMOS keeps its 24/2 um.

## Fix

The input pair is 1.5 um long, the mirror 6.45/3 um and the output current source 144/3 um, with the nulling resistor at 24 um. The bench gave 57.62 dB at ff, 1.08 V, 125 C in fast mode with 21 um (schematic and extracted alike); the resistor does not move the DC gain. The extracted figures at every crossing are in the README.
