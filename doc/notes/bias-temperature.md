# Bias temperature behaviour

A constant-gm bias holds gm·R constant, so the gm of a pair device should fall with temperature only as fast as res_high_po rises (tc1 = 514 ppm/K). The models give a little more drift than that, because M1 sits in moderate inversion and gm·R itself falls with temperature.

## Results at tt

| Temperature (C) | R (kΩ) | gm of a pair device (uS) | gm against 27 C | R against 27 C | gm·R against 27 C | IB (uA) |
|---|---|---|---|---|---|---|
| -40 | 82.22 | 0.717 | +5.6% | -2.8% | +2.6% | 0.836 |
| 0 | 83.52 | 0.693 | +2.2% | -1.2% | +0.9% | 0.937 |
| 27 | 84.58 | 0.679 | 0 | 0 | 0 | 0.995 |
| 60 | 86.08 | 0.662 | -2.5% | +1.8% | -0.8% | 1.058 |
| 85 | 87.36 | 0.649 | -4.3% | +3.3% | -1.2% | 1.101 |

The current rises with temperature, as a constant-gm bias must, to hold gm while gm/ID falls.

## Finding

gm moves +5.6% and -4.3% about its 27 C value, against ±3.1% from the resistor alone in the plan. The extra +2.6% at -40 C comes from gm·R. At cold the current for the same gm is lower, M1 moves toward weak inversion, and gm·R moves toward ln(4)/n. The drift stays inside the ±9% f0 budget but leaves less of it for the core.

The constant-gm current is highest at ss and 85 C with res low, not at slow_cold. There IB is 1.51 uA (94.5 nA a copy) against 1.09 uA at slow_cold, so the core's tail and pair headroom should also be checked at that crossing.

| Condition | R (kΩ) | gm of a pair device (uS) | IB (uA) |
|---|---|---|---|
| slow_cold (ss, 1.6 V, -40 C, res low) | 69.6 | 0.795 | 1.089 |
| ss, 1.6 V, 85 C, res low | 73.9 | 0.721 | 1.514 |
| fast_hot (ff, 2.0 V, 85 C, res high) | 100.2 | 0.601 | 0.881 |
| ff, 1.6 V, 85 C, res high | 100.2 | 0.587 | 0.845 |

## What was run

The development bias deck with `signoff sim --at temp=-40,0,27,60,85` at tt, and at slow_cold with `--at temp=85`, with `--schematic`. R is read as the voltage across it over M2's branch current.
