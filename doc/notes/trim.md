# Process trim

f0 at code 15 follows 1/(R·C) of res_high_po and the MIM capacitors, whose process spreads do not cancel, so the 4-bit TRIM code adjusts the multiplier's resistor once for each part. The trim is set at 27 C, the calibration temperature named in the datasheet, and never follows temperature.

## Design

R is 30 - TRIM identical res_high_po segments in one chain (w = 1.41 um, l = rlength = 16.3 um, about 4.03 kOhm each at tt and 27 C by the estimate in nb_bias). Fifteen segments are fixed, and groups of 8, 4, 2 and 1 segments are each bypassed by one nfet_01v8 switch driven by TEN3 to TEN0, so a higher TRIM gives a lower R and a higher f0. The default TRIM 9 leaves 21 segments, 84.6 kOhm.

| Quantity | Value |
|---|---|
| R over the trim, tt, 27 C | 30 segments (about 121 kOhm) at TRIM 0 to 15 segments (about 60.5 kOhm) at TRIM 15, 1.43 to 0.71 times the default |
| Step | one segment, about 4.03 kOhm |
| f0 at code 15 over the trim, tt | 75.18 kHz at TRIM 0 to 132.21 kHz at TRIM 15 |
| f0 step, tt | 2.82% (TRIM 0 to 1) to 5.22% (TRIM 14 to 15) |
| Switch | nfet_01v8 w = 21 um, l = 0.15 um (W/L 140), gate at VDD when closed |
| One closed switch, ss, 85 C, 1.6 V, low resistance | 50.8 Ohm with its source at VSS, 55.1 Ohm with its source at 85 mV |
| Four closed switches at TRIM 15, share of R, ss, 85 C, 1.6 V, low resistance | 0.380% (144 mV across the chain, at most 138 uV across one switch) |
| The same at tt | 35.9 Ohm and 37.7 Ohm a switch, 0.236% of R (101 mV across the chain) |

Segments of one length keep the contacts' share of R, and so its temperature coefficient, the same at every code. The switches' share stays within the 0.5% of the budget at ss, 85 C, 1.6 V with low resistance, the crossing that the budget names, where the gate drive is lowest and the chain current and the temperature are highest.

The switch figures come from the trim_switch bench, which sets TRIM 15 in nb_top and reads the drop across each closed switch against the whole chain from the operating point, and which also biases a lone switch like the chain's at 1 mV. Runs: `signoff sim signoff/biquad.toml trim_switch --corner slow_cold --at temp=85 --out build/trim/switch_ss_hot` and `signoff sim signoff/biquad.toml trim_switch --corner tt --out build/trim/switch_tt`.

## The trim bench

benches/trim.sp holds nb_top at code 15 and steps TRIM from 0 to 15 with alter of the fixture's TRIM sources, one AC run a code, so that the run's mismatch stays the same part at every code. f0 is the geometric mean of the band-pass -3 dB edges. The bench picks the code nearest 100 kHz and prints trim_code, trim_f0_khz, trim_f0_error_pct (the magnitude of the residual), trim_min_step_pct and trim_max_step_pct (the smallest and largest change of f0 from one code to the next, a fall negative) and f0 at each code. A code whose edges were not found leaves every figure but the measured f0 values unprinted. The cases trim_* of tests/measure_cases.py check each figure on the ideal stand-in.

The bench picks at its corner's own temperature, so trim_f0_error judges the range and the step at each corner, and the drift rows add the temperature.

| Corner | f0 at TRIM 0 (kHz) | f0 at TRIM 9, untrimmed (kHz) | f0 at TRIM 15 (kHz) | Chosen code | f0 at the chosen code (kHz) | Residual (%) | Smallest step (%) | Largest step (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 75.18 | 100.78 | 132.21 | 9 | 100.78 | 0.78 | 2.82 | 5.22 |
| slow_cold | 96.96 | 131.06 | 172.13 | 1 | 99.77 | 0.23 | 2.90 | 5.02 |
| fast_hot | 74.59 | 100.60 | 133.00 | 9 | 100.60 | 0.60 | 2.88 | 5.44 |

Run: `signoff sim signoff/biquad.toml trim --corner tt,slow_cold,fast_hot -j 2 --out build/trim/corners`. trim_f0_error, trim_steps and trim_steps_max were met. The default TRIM 9 is the code nearest 100 kHz at tt (code 8 gives 97.04 kHz, 2.96% off, and code 10 gives 104.87 kHz).

At slow_cold the chosen code is 1, one code from the end of the range, and TRIM 0 still gives 96.96 kHz, 3.0% under 100 kHz.

## Mismatch

`make trim-mismatch` runs the trim bench with 40 mismatch samples at slow_cold and at fast_hot, where signoff draws no mismatch of its own (`signoff sim signoff/biquad.toml trim --corner slow_cold,fast_hot --samples 40 -j 2 --out build/trim_mismatch`). Each sample keeps its mismatch over all 16 codes, as a part does.

| Corner | Chosen codes (samples) | Residual, mean (%) | Residual, largest (%) | f0 at TRIM 9, sigma | f0 at TRIM 0 (kHz) | f0 at TRIM 15 (kHz) | Steps (%) |
|---|---|---|---|---|---|---|---|
| slow_cold | 0 (3), 1 (20), 2 (16), 3 (1) | 0.83 | 1.47 | 1.76 kHz, 1.34% | 91.89 to 99.61 | 165.65 to 177.30 | 2.76 to 5.58 |
| fast_hot | 8 (2), 9 (37), 10 (1) | 0.90 | 1.95 | 1.24 kHz, 1.23% | 71.24 to 76.59 | 127.71 to 137.44 | 2.77 to 6.10 |

Every sample found a code inside 100 kHz ±5%. At slow_cold three samples take TRIM 0, and the highest f0 at TRIM 0 is 99.61 kHz, 0.4% under 100 kHz, so a part whose f0 lay 5% above that sample's would still read 104.6 kHz at TRIM 0, inside the row. The sample sigma of f0 is 1.2% to 1.8% of f0 at TRIM 0, 9 and 15 at both corners, the largest (1.77%) at slow_cold and TRIM 0.

At fast_hot three of the 40 samples have a step above 6%, all from TRIM 14 to TRIM 15 (6.00%, 6.06% and 6.10%, in samples 16, 1 and 12). trim_steps_max is set at tt and runs without mismatch, so it does not judge these, and the residual they allow is at most 3.05%, inside the 5% of trim_f0_error. Those three steps, and the largest step of every corner without mismatch, are the last, where one segment is 6.7% of the 15 that remain. In 10 of the 80 samples the largest step lies lower in the trim.

## Drift at the ends of the trim

bp_f0_drift_trim runs the drift bench at TRIM 0 and TRIM 15 at every corner.

| Corner | Drift at TRIM 0 (%) | Drift at TRIM 15 (%) |
|---|---|---|
| tt | 4.09 | 5.24 |
| slow_cold | 3.82 | 17.07 |
| fast_hot | 5.47 | 5.56 |

Run: `signoff sim signoff/biquad.toml drift --corner tt,slow_cold,fast_hot --at trim=0,15 -j 2 --out build/trim/drift`. bp_f0_drift_trim misses at slow_cold and TRIM 15 (17.07% against 15%), and so does its stretch row (8%). Everywhere else both are met.

### Cause

At slow_cold and TRIM 15, f0 at code 15 is 172.13 kHz at -40 C, 159.5 kHz at 27 C and 132.27 kHz at 85 C, so the drift is the fall at 85 C. The lowest R at ss with low resistance gives the highest constant-gm current. IB at ss, 1.6 V, 85 C with low resistance is 1.509 uA at TRIM 9 and 2.709 uA at TRIM 15 (`signoff sim signoff/biquad.toml startup --corner slow_cold --at temp=85 --at trim=9,15 --out build/trim/startup_ss_hot`), 1.8 times the 1.51 uA for which the core's headroom at 1.6 V was set (architecture, Bias and tuning). The band-pass peak also falls at 85 C (0.975 against 1.049 at -40 C and 1.040 at 27 C), as it would with tails or pairs out of saturation. The operating points of the core were not read. The same part at 1.8 V drifts 6.90% (`signoff sim signoff/biquad.toml drift --corner slow_cold --at trim=15 --at vdd=1.8 --out build/trim/drift_slow_cold_1v8`), so the loss is headroom and not the switches, whose share of R at that crossing is 0.38%.

The drift grows steeply only near the top of the trim. At slow_cold it is 4.61% at TRIM 9, 5.17% at TRIM 11 and 6.88% at TRIM 13 (`signoff sim signoff/biquad.toml drift --corner slow_cold --at trim=9,11,13 -j 2 --out build/trim/drift_slow_cold_codes`).

A slow_cold part never takes TRIM 15. It trims to code 1 at -40 C, and at 27 C its f0 at TRIM 0 is already 93.4 kHz. The row holds the whole range at every corner, however, and the limit is not eased. The fix lies in the cells, which this round does not change. Either the core's headroom is set for the current at the top of the trim (2.7 uA at ss, 1.6 V, 85 C with low resistance), or the trim moves to switched MIM units of C2 and C3, which keep every current at its constant-gm value. Narrowing the range is no fix, because the crossings ff_passives_low and ff_hot_low_supply already take TRIM 0 and TRIM 15.

### Attempts

Each attempt ran on a copy of the project with the cells changed and the schematic core (`--schematic`), because the drawn core was not redrawn for them. The drift is bp_f0_drift_trim's figure at slow_cold and TRIM 15 (`signoff sim signoff/biquad.toml drift --corner slow_cold --at trim=15 --schematic`). The code-0 margin is Gm3's range over the sigma of the DC current at V0 at slow_cold's trimmed code, TRIM 1 (`signoff sim signoff/biquad.toml offset --corner slow_cold --at trim=1 --samples 200` and `offset_range --corner slow_cold --at trim=1 --schematic`), which must stay at least 4 (doc/notes/offset-code0.md).

An operating point of the schematic at ss, 1.6 V, 85 C with low resistance showed where the headroom goes. From TRIM 9 to TRIM 15 the load mirrors' source falls from 1.367 V to 1.183 V through the 150 um degeneration, DP from 0.863 V to 0.61 V, the cascode bias from 0.448 V to 0.238 V and the mirror drains from 1.112 V to 0.976 V. The output copies' cascodes, whose drains sit near VCM, then keep only about 80 mV across them. The unit tails keep 127 mV, against 194 mV at TRIM 9.

| Attempt | Drift at slow_cold, TRIM 15 (%) | Code-0 range over sigma at slow_cold, TRIM 1 | Outcome |
|---|---|---|---|
| as built, schematic | 16.13 | 425/103 = 4.1 (the offset runs of doc/notes/offset-code0.md) | misses the drift |
| 1, every unit tail, the tail reference and the cascode bias tails w=4 l=4 instead of w=2 l=4 | 17.46 | not run | worse, the tails do not set the loss |
| 2, every OTA mirror degeneration l=75 instead of l=150 | 8.62 | 450/136 = 3.3 | the drift is met, the code-0 budget fails |
| 3, degeneration l=110 | 8.58 | 450/116 = 3.9 | the drift is met, the code-0 budget fails by a little |
| 4, degeneration l=130 | 10.36 | 450/109 = 4.1 | both met at the points measured |

The degeneration drop sets both figures in opposite directions. A longer resistor cuts the mirrors' offset currents and keeps the code-0 margin at a trimmed code, and a shorter one leaves the output cascodes room at the current of TRIM 15. About l=130 meets both at the two points measured. It is not taken yet, because it changes every OTA of the drawn core and moves every figure recorded with the present cells (the offset and dcgain records, the usable input, the trim and model tables, the power-down and supply figures). It needs the drawn resistors redrawn (layout/nb_ota.tcl draws each as three segments), core.toml again, every row at every corner, the offset and 200-sample dcgain runs at TRIM 0 and at each trimmed code, and the records rerun. The row stays in signoff/pending with its figure on the extracted core, 17.07%. The switched-MIM trim of the Process trim section remains the alternative that keeps every current at its constant-gm value.

## Crossings

The crossings are in doc/notes/crossings.md.
