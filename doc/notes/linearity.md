# Low-pass distortion against code, and the usable input

Gm2 and Gm3 each steer 5 + code unit tails into their signal pairs, and every pair runs at the same overdrive at every code. The input range of the integrators therefore scales with the code, while the tone that the specification judges is a fixed 0.3 uA. That tone uses about an eighth of Gm3's tail at code 15 but about half of it at code 0, so the low-pass THD rises from -63.4 dBc to -60.5 dBc at code 15 to -41.9 dBc to -35.4 dBc at code 0 over the three corners. The specification sets no THD limit at code 0, so the tables below are datasheet figures.

At code 0 Gm3 must also cancel the DC current left at V0, the sum of the OTA output offset currents (doc/notes/offset-code0.md). That current does not depend on the code, since every code carries the same mirror current. A part at 3 sigma has that much less of Gm3's tail left for the signal. The usable peak input at a code is defined as Gm3's tail current at that code less 3 sigma of the DC current at V0.

## Method

benches/linearity.sp is a plain deck on nb_top with the fixture of benches/tran.sp. It reads every current through the fixture's 0 V sources and has these parameters.

| Parameter | Default | Meaning |
|---|---|---|
| code | 15 | frequency code on the code pins |
| amplitude | 0.3u | peak of the first input tone (A) |
| forced | 0 | DC current added to the input, positive into V0 (A) |
| steps | 8 | most tones the deck adds to bracket -40 dBc, 0 for the first tone alone |

The deck finds the operating point with the supply at its final value, so it needs none of the start-up ramp of tran.sp. It measures f0 by AC from the band-pass edges as tran.sp does, with nothing forced, and puts the tone at f0/5. Each tone runs three periods from the operating point at 400 steps a period, and `fourier` reads the last period with nine harmonics and a grid of 4096, as in tran.sp. Every tone prints lp_thd_dbc, the low-pass gain error at the tone against the ideal biquad at the measured f0 and Q (lp_error_db), and the DC current out of the low-pass pin (lp_dc_na), each named with the tone's peak in nA (for example lp_thd_dbc_300na). A tone whose input is missing prints nothing, and one whose low-pass output is below a tenth of the input prints no THD.

While steps remain, the next tone is sqrt(2) larger when THD is below -40 dBc and sqrt(2) smaller when it is above, until two tones bracket -40 dBc. The input for -40 dBc is interpolated straight between those two tones, THD in dB against the logarithm of the amplitude, and printed with the two tones (bracket_below_na, bracket_above_na). The deck then runs the interpolated input once more and prints its THD (input_40dbc_thd_dbc). Without a bracket it prints no input.

The core's IB feeds eight copies of the unit tail device as a diode, so the unit tail is IB/8. The deck reads it from a ninth copy outside the core, whose gate is IB and whose drain a voltage source holds at IB's voltage, so that it carries IB/8 and draws nothing from IB. Gm3's tail at a code is 5 + code times that current, printed as gm3_tail_na. The tails in the core run with a lower drain voltage than the diode, and that difference is not in the figure.

`signoff sim --at code=0,5,10,15` sets the deck's code. signoff adds `.param code=5.0` after the deck's own lines, and the deck reads the code back from the fixture's code sources and prints it as code_pins, which matched at every run.

`make linearity` (benches/linearity.mk) first runs the deck on the ideal biquad of tests/cases/ideal_top.spice (target linearity-test). The cases check the THD of a known cubic term and the input for -40 dBc at it and at four times it, a bias of 800 nA into eight diodes, a forced DC current of known sign, a forced current that saturates Gm3, and a missing IB, band-pass, low-pass or bracket, each of which must leave its figures out. It then copies signoff/biquad.toml to build/linearity/biquad.toml with a bench entry for the deck, and runs

    signoff sim build/linearity/biquad.toml linearity --corner tt,slow_cold,fast_hot --at code=0,5,10,15 -j 2 --out build/linearity/sweep
    signoff sim build/linearity/biquad.toml linearity --corner CORNER --at code=0 --at steps=0 --at amplitude=USABLE --at forced=THREE_SIGMA,-THREE_SIGMA -j 2 --out build/linearity/forced/CORNER

the second once for each corner, with the usable input at code 0 from the first run and 3 sigma from the sigma given under Usable input. It writes build/linearity/linearity.csv (code, corner, tone, lp_thd_dbc, f0, input for -40 dBc, THD at that input), build/linearity/usable.csv and build/linearity/forced.csv, and stops if any run or figure is missing. The whole target took 7 min 47 s on 2 cores. A rerun in a clone of commit 279f3d8 took 7 min 19 s on 8 cores and gave every figure below again.

Every run simulated the extracted netlist of nb_core from build/layout/nb_core.gds, with nb_bias and nb_decode as schematics. Each run's cells.spice names nb_core as extracted by Magic, and the CSV files record that in their core column. No mismatch was drawn.

Two checks support the method. `signoff sim signoff/biquad.toml tran --corner tt,fast_hot --at code=0,15 -j 2 --out build/linearity/tran_crosscheck`, from power-up with eight tone periods, gave the same lp_thd_dbc as this deck to 0.001 dB at all four points (-40.132, -63.123, -35.359 and -60.524 dBc). Copies of the deck with six periods, or with 1600 steps a period, moved the THD at code 15 and tt by at most 0.006 dB.

## THD at 0.3 uA

From the sweep run above (`make linearity`), at f0/5.

| Code | tt (dBc) | slow_cold (dBc) | fast_hot (dBc) | f0 at tt, slow_cold, fast_hot (kHz) |
|---|---|---|---|---|
| 0 | -40.13 | -41.88 | -35.36 | 25.93, 33.92, 24.86 |
| 5 | -52.00 | -53.26 | -48.38 | 50.85, 66.38, 49.86 |
| 10 | -58.44 | -59.28 | -55.21 | 75.83, 98.88, 75.08 |
| 15 | -63.12 | -63.35 | -60.52 | 100.92, 131.48, 100.61 |

fast_hot is worst at every code. Its constant-gm current gives the smallest unit tail (110.1 nA, against 124.4 nA at tt and 136.2 nA at slow_cold), and it also reaches -40 dBc at the smallest share of that tail (table below).

## Input for -40 dBc

From the same sweep run. Each input lies between the two tones named, and the last column is the THD that the deck then measured at the interpolated input.

| Code | Corner | Input (nA) | Bracketing tones (nA) | Share of Gm3's tail | THD at the input (dBc) |
|---|---|---|---|---|---|
| 0 | tt | 301.8 | 300, 424 | 0.49 | -40.01 |
| 0 | slow_cold | 327.9 | 300, 424 | 0.48 | -40.11 |
| 0 | fast_hot | 239.0 | 212, 300 | 0.43 | -40.11 |
| 5 | tt | 571.1 | 424, 600 | 0.46 | -40.05 |
| 5 | slow_cold | 617.9 | 600, 849 | 0.45 | -40.05 |
| 5 | fast_hot | 467.9 | 424, 600 | 0.42 | -40.09 |
| 10 | tt | 838.5 | 600, 849 | 0.45 | -40.01 |
| 10 | slow_cold | 893.4 | 849, 1200 | 0.44 | -40.08 |
| 10 | fast_hot | 698.7 | 600, 849 | 0.42 | -40.11 |
| 15 | tt | 1136.8 | 849, 1200 | 0.46 | -40.07 |
| 15 | slow_cold | 1181.7 | 849, 1200 | 0.43 | -40.02 |
| 15 | fast_hot | 980.5 | 849, 1200 | 0.45 | -40.18 |

The input for -40 dBc is 0.42 to 0.49 of Gm3's tail at every code and corner, as the fixed overdrive predicts. Above about -45 dBc the THD rises faster than the square of the amplitude, so a sqrt(2) step spans 7 dB to 8 dB there. The THD at the interpolated inputs lies within 0.2 dB of -40 dBc.

## Usable input

Gm3's tail comes from the sweep run, and 3 sigma from the code-0 sigma of doc/notes/offset-code0.md (110 nA at tt, 134 nA at slow_cold, 93.6 nA at fast_hot, from the OTA schematics with 200 samples). build/linearity/usable.csv holds the same figures.

| Code | Gm3 tail tt (nA) | Gm3 tail slow_cold (nA) | Gm3 tail fast_hot (nA) | Usable tt (nA) | Usable slow_cold (nA) | Usable fast_hot (nA) |
|---|---|---|---|---|---|---|
| 0 | 622.2 | 680.8 | 550.5 | 292.2 | 278.8 | 269.7 |
| 5 | 1244.4 | 1361.5 | 1101.0 | 914.4 | 959.5 | 820.2 |
| 10 | 1866.6 | 2042.3 | 1651.5 | 1536.6 | 1640.3 | 1370.8 |
| 15 | 2488.8 | 2723.1 | 2202.1 | 2158.8 | 2321.1 | 1921.3 |

3 sigma is 330 nA at tt, 402 nA at slow_cold and 280.8 nA at fast_hot.

## Forced-current check at code 0

From the second signoff sim of `make linearity`, one run for each corner and direction, at code 0 with 3 sigma of DC current forced into V0 and a tone of the usable input. A positive current flows into V0. The low-pass output is inverting, so its DC output is near minus the forced current. The low-pass output is counted as held when a THD was measured and its gain at the tone lies within 1 dB of the ideal biquad.

| Corner | Forced (nA) | Tone (nA) | THD (dBc) | Gain error at the tone (dB) | DC low-pass output (nA) | Low-pass held |
|---|---|---|---|---|---|---|
| tt | 330 | 292 | -20.63 | -0.15 | -324.4 | yes |
| tt | -330 | 292 | -18.06 | -0.22 | 331.3 | yes |
| slow_cold | 402 | 279 | -20.11 | -0.20 | -397.0 | yes |
| slow_cold | -402 | 279 | -17.59 | -0.26 | 401.1 | yes |
| fast_hot | 280.8 | 270 | -17.08 | -0.25 | -274.1 | yes |
| fast_hot | -280.8 | 270 | -14.13 | -0.43 | 283.5 | yes |

The low-pass output stayed in every run, and its DC output followed the forced current to within 7 nA, about the 2 nA to 5 nA that each corner gives with nothing forced, so Gm3 did not saturate at DC. The THD of -14 dBc to -21 dBc shows that the usable input is a limit on losing the output, not on distortion. At that input and 3 sigma, Gm3's pair reaches about the end of its tail at the tone's peak.

The input for -40 dBc holds for a part with no DC current at V0. At code 0 it lies near the usable input (3% above it at tt, 18% above at slow_cold and 11% below at fast_hot). From code 5 up it is 0.51 to 0.64 of the usable input, so there the input for -40 dBc is the smaller of the two figures.

## Not run

No mismatch samples were drawn. The 3-sigma part is stood in for by a forced current, and the sigma is the one recorded from the OTA schematics, not rerun here. The input for -40 dBc with the DC current forced, which the datasheet of a 3-sigma part would need, was not measured. Codes other than 0, 5, 10 and 15, the forced check at codes other than 0 and the crossings outside the locked corners were not run. The tail reading leaves out the difference in drain voltage between the core's unit tails and the diode that it copies.
