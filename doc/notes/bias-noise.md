# Bias resistor noise

A .noise run at tt checks that res_high_po makes noise in the models. The input is the supply source and the output is the voltage of the stand-in diode, from 10 Hz to 1 MHz. The operating point converged to the transient's state (IB = 0.995 uA).

| Source | Integrated output noise (uV rms) |
|---|---|
| all | 57.9 |
| body of one segment | 5.50 |
| head of one segment | 0.80 |
| all eight segments | 15.7 |

Each segment's body and head make thermal noise, and their ratio of 6.84 equals the square root of their resistance ratio (10.36 kΩ against 0.221 kΩ), as 4kTR predicts. The model gives the resistors no flicker noise. The segments make 7.4% of the output noise power, and the PMOS mirror and the stand-in diode make the rest.

## What failed

The first run aborted with "ac input not found", because the supply source had no AC value. The source now reads `dc {vdd} ac 1`.

## What was run

A development deck with `op` and `noise v(diode) vdd dec 10 10 1meg 1`, then the noise2 plot printed in full, with `signoff sim` at tt and `--schematic`. signoff's default sparse solver was used.
