# Gm0 loop margin and where the loop is broken

benches/loop.sp breaks the Gm0 active-resistor loop between V0 and Gm0's INN gates and combines a voltage injection and a current injection at that point (Middlebrook's method). It prints phase_margin_deg, the crossover in MHz and the loop's DC gain.

## What failed

A voltage injection alone gave 84.6° at 7.9 MHz at tt, where the combined injections give 60.4° at 6.0 MHz. Gm0's INN gates, about 120 fF, are of the same order as the rest of V0's capacitance, so the driven side of the break is not a high impedance. A voltage injection then adds the passive ratio of the two sides' impedances to the loop gain, which near crossover reads as extra phase. A second Gm0 at V0 as a replica of the gate load does not remove that term.

## Fix

The bench uses both injections. A closed-loop run agrees with 60°. The impedance of V0 rises by only 0.7% near 3 MHz, stays within 1% of its 1 MHz value up to 6 MHz and falls 13% by 10 MHz.

| Corner | crossover (MHz) | phase margin (°) |
|---|---|---|
| tt | 6.03 | 60.4 |
| slow_cold | 6.36 | 61.7 |
| fast_hot | 5.94 | 58.9 |
| ss, 1.6 V, 85 C, res low | 5.15 | 61.5 |

The crossover sits well under 0.4 times Gm0's lowest mirror pole (24.6 MHz).

## What was run

`signoff sim` of benches/loop.sp at the three corners and at slow_cold with `--at temp=85`, from a fixed 0.8 uA bench current into eight tail devices. With a constant-gm bias stand-in instead, the margin is 58.8° to 61.7°.
