# Bias resistor and the gm target

The multiplier's R is eight series segments of res_high_po, each w = 1.41 um and l = rlength, with rlength = 44.7 um, the one parameter at the top of nb_bias. That is 253.6 drawn squares in all. At tt and 27 C, R is about 2.2 + 1.842·rlength kΩ, which gives 84.6 kΩ, and a pair device at M1's current density has gm = 0.679 uS.

## What failed

The first cut used the planned R of 75 kΩ (rlength = 39.5 um). At tt it gave 0.752 uS for a pair device and 1.19 uA in M1's branch, which is 74.5 nA a copy, against the planned 0.68 uS and 0.8 uA.

The plan's two targets do not agree with the models. A lone pair device at 51 nA has gm = 0.604 uS at tt (gm/ID = 11.8 /V), so 0.68 uS needs about 62 nA a copy. M1 sits in moderate inversion, where the product of M1's total gm and R is 0.92, between the strong-inversion value 1/n and the weak-inversion value ln(4)/n.

## Fix

R was set for gm, because gm sets f0. With rlength = 44.7 um, R is 84.6 kΩ, a pair device has 0.679 uS, M1's branch carries 0.995 uA (62.2 nA a copy), and IB is 0.995 uA. A unit tail of the core then carries about 124 nA instead of 102 nA, so the core's current rises by about 22% over the plan.

## gm against R

| rlength (um) | R (kΩ) | gm of a pair device (uS) | M1 branch (uA) |
|---|---|---|---|
| 35 | 66.7 | 0.830 | 1.43 |
| 39.5 | 75.0 | 0.751 | 1.19 |
| 44 | 83.3 | 0.688 | 1.02 |
| 48 | 90.7 | 0.640 | 0.90 |
| 52 | 98.0 | 0.599 | 0.80 |

Near 84.6 kΩ the slope d ln(gm)/d ln(R) is -0.84, which is -6.4 nS per kΩ or -1.7% of gm for each um of rlength. A step of 0.1 um in rlength moves R by 0.22% and gm by 0.18%. The plan's 0.8 uA would need R = 98 kΩ and would leave gm at 0.60 uS.

## What was run

A development deck ramps VDD from 0 V to 1.8 V in 10 us, loads IB with the stand-in diode (eight nfet_01v8 w=1 l=4), and reads gm and drain current of one M1 copy, the voltage across R and M2's current after 120 us. The sweep changes rlength with alterparam and a reset, five values in one run, with `signoff sim` at tt and `--schematic` so that the device names hold.
