# Excess phase of the tuned OTA

A tuned OTA lags 0.85° to 1.25° at 100 kHz at code 15 and 1.36° to 1.97° at code 0 over the corners. Its mirror poles, all above 24.6 MHz, account for about 0.3° of that. The rest comes from the 20 um signal pair, whose gate-to-drain transcapacitance against its gm gives a lag of ω·Cdg/gm, about 0.8° at 100 kHz. nb_unit_fast's 10 um pair has a quarter of that, so Gm0 and Gm1 lag only 0.34° to 0.53°.

## Why it matters

The plan gives the two-integrator loop 3° of excess phase at 100 kHz, about 1° of it for the V0 pole, and counts only mirror poles for the rest. Gm2 and Gm3 together add about 2° at code 15, so the budget is close to spent before the V0 pole, and Q rises accordingly. The pair is fixed by the constant-gm law, so the OTA cannot remove this lag. A cross-coupled capacitance from each input to the opposite drain node could cancel most of it. That is not in the design.

| Corner | code 15 (°) | code 0 (°) | Gm0 and Gm1 (°) |
|---|---|---|---|
| tt | -1.08 | -1.68 | -0.45 |
| slow_cold | -1.02 | -1.64 | -0.41 |
| fast_hot | -1.13 | -1.74 | -0.49 |
| ss, 1.6 V, 85 C, res low | -1.25 | -1.97 | -0.51 |

These are the phase of OP1's current against the input at 100 kHz, from a fixed 0.8 uA bench current. With about 1.0 uA of IB the lag at code 15 is 0.85° to 1.10°.

## What was run

The block decks of ota-pmos-output-resistance.md. The share of the mirrors comes from the measured DP and sink poles, since half of the output current passes one pole and half passes two.
