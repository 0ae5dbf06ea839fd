# Process trim

f0 at code 15 follows 1/(R·C) of res_high_po and the MIM capacitors, whose process spreads do not cancel, so the 4-bit TRIM code adjusts the multiplier's resistor once for each part. The trim is set at 27 C, the calibration temperature named in the datasheet, and never follows temperature.

## Design

R is 30 - TRIM identical res_high_po segments in one chain (w = 1.41 um, l = rlength = 16.3 um, about 4.03 kOhm each at tt and 27 C by the estimate in nb_bias). Fifteen segments are fixed, and groups of 8, 4, 2 and 1 segments are each bypassed by one nfet_01v8 switch driven by TEN3 to TEN0, so a higher TRIM gives a lower R and a higher f0. The default TRIM 9 leaves 21 segments, 84.6 kOhm.

| Quantity | Value |
|---|---|
| R over the trim, tt, 27 C | 30 segments (about 121 kOhm) at TRIM 0 to 15 segments (about 60.5 kOhm) at TRIM 15, 1.43 to 0.71 times the default |
| Step | one segment, about 4.03 kOhm |
| f0 at code 15 over the trim, tt | 75.22 kHz at TRIM 0 to 132.65 kHz at TRIM 15 |
| f0 step, tt | 2.83% (TRIM 0 to 1) to 5.33% (TRIM 14 to 15) |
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
| tt | 75.22 | 100.87 | 132.65 | 9 | 100.87 | 0.87 | 2.83 | 5.33 |
| slow_cold | 97.06 | 131.33 | 173.62 | 1 | 99.88 | 0.12 | 2.91 | 5.33 |
| fast_hot | 74.31 | 100.05 | 132.21 | 9 | 100.05 | 0.05 | 2.86 | 5.45 |

Run: `signoff sim signoff/biquad.toml trim --corner tt,slow_cold,fast_hot -j 2 --out build/degeneration/trim`, on the drawn core with the mirror degeneration of l=132 (section Drift at the ends of the trim). trim_f0_error, trim_steps and trim_steps_max were met. The default TRIM 9 is the code nearest 100 kHz at tt (code 8 gives 97.13 kHz, 2.87% off, and code 10 gives 104.99 kHz). The chosen codes are those of the cells with l=150 (`--out build/trim/corners`), which gave 100.78, 99.77 and 100.60 kHz at them, so TRIMMED and DEFAULT_TRIM in the Makefile and benches/trim.spice stay as they were.

At slow_cold the chosen code is 1, one code from the end of the range, and TRIM 0 still gives 97.06 kHz, 2.9% under 100 kHz.

## Mismatch

`make trim-mismatch` runs the trim bench with 40 mismatch samples at slow_cold and at fast_hot, where signoff draws no mismatch of its own (`signoff sim signoff/biquad.toml trim --corner slow_cold,fast_hot --samples 40 -j 2 --out build/trim_mismatch`). Each sample keeps its mismatch over all 16 codes, as a part does.

| Corner | Chosen codes (samples) | Residual, mean (%) | Residual, largest (%) | f0 at TRIM 9, sigma | f0 at TRIM 0 (kHz) | f0 at TRIM 15 (kHz) | Steps (%) |
|---|---|---|---|---|---|---|---|
| slow_cold | 0 (3), 1 (20), 2 (16), 3 (1) | 0.83 | 1.47 | 1.76 kHz, 1.34% | 91.89 to 99.61 | 165.65 to 177.30 | 2.76 to 5.58 |
| fast_hot | 8 (2), 9 (37), 10 (1) | 0.90 | 1.95 | 1.24 kHz, 1.23% | 71.24 to 76.59 | 127.71 to 137.44 | 2.77 to 6.10 |

Every sample found a code inside 100 kHz ±5%. At slow_cold three samples take TRIM 0, and the highest f0 at TRIM 0 is 99.61 kHz, 0.4% under 100 kHz, so a part whose f0 lay 5% above that sample's would still read 104.6 kHz at TRIM 0, inside the row. The sample sigma of f0 is 1.2% to 1.8% of f0 at TRIM 0, 9 and 15 at both corners, the largest (1.77%) at slow_cold and TRIM 0.

At fast_hot three of the 40 samples have a step above 6%, all from TRIM 14 to TRIM 15 (6.00%, 6.06% and 6.10%, in samples 16, 1 and 12). trim_steps_max is set at tt and runs without mismatch, so it does not judge these, and the residual they allow is at most 3.05%, inside the 5% of trim_f0_error. Those three steps, and the largest step of every corner without mismatch, are the last, where one segment is 6.7% of the 15 that remain. In 10 of the 80 samples the largest step lies lower in the trim.

These mismatch runs used the cells with the mirror degeneration of l=150 and were not repeated with l=132.

## Drift at the ends of the trim

bp_f0_drift_trim runs the drift bench at TRIM 0 and TRIM 15 at every corner. The drawn core now has every OTA mirror degeneration at l=132 (the fifth attempt below). The figures with the earlier l=150 stand beside them.

| Corner | Drift at TRIM 0, l=132 (%) | Drift at TRIM 15, l=132 (%) | Drift at TRIM 0, l=150 (%) | Drift at TRIM 15, l=150 (%) |
|---|---|---|---|---|
| tt | 4.34 | 5.29 | 4.09 | 5.24 |
| slow_cold | 3.84 | 11.06 | 3.82 | 17.07 |
| fast_hot | 5.74 | 5.64 | 5.47 | 5.56 |

Runs: `signoff sim signoff/biquad.toml drift --corner tt,slow_cold,fast_hot --at trim=0,15 -j 2 --out build/degeneration/drift` for l=132 and `--out build/trim/drift` for l=150, both on the extracted core. With l=132, bp_f0_drift_trim is met at every corner (11.06% at worst, against 15%), and its stretch row (8%) is missed at slow_cold and TRIM 15 only. With l=150 both missed there (17.07%).

### Cause

This section describes the cells with l=150. At slow_cold and TRIM 15, f0 at code 15 is 172.13 kHz at -40 C, 159.5 kHz at 27 C and 132.27 kHz at 85 C, so the drift is the fall at 85 C. The lowest R at ss with low resistance gives the highest constant-gm current. IB at ss, 1.6 V, 85 C with low resistance is 1.509 uA at TRIM 9 and 2.709 uA at TRIM 15 (`signoff sim signoff/biquad.toml startup --corner slow_cold --at temp=85 --at trim=9,15 --out build/trim/startup_ss_hot`), 1.8 times the 1.51 uA for which the core's headroom at 1.6 V was set (architecture, Bias and tuning). The band-pass peak also falls at 85 C (0.975 against 1.049 at -40 C and 1.040 at 27 C), as it would with tails or pairs out of saturation. The operating points of the core were not read. The same part at 1.8 V drifts 6.90% (`signoff sim signoff/biquad.toml drift --corner slow_cold --at trim=15 --at vdd=1.8 --out build/trim/drift_slow_cold_1v8`), so the loss is headroom and not the switches, whose share of R at that crossing is 0.38%.

The drift grows steeply only near the top of the trim. At slow_cold it is 4.61% at TRIM 9, 5.17% at TRIM 11 and 6.88% at TRIM 13 (`signoff sim signoff/biquad.toml drift --corner slow_cold --at trim=9,11,13 -j 2 --out build/trim/drift_slow_cold_codes`).

A slow_cold part never takes TRIM 15. It trims to code 1 at -40 C, and at 27 C its f0 at TRIM 0 is already 93.4 kHz. The row holds the whole range at every corner, however, and the limit is not eased. The fix lies in the cells. Either the core's headroom is set for the current at the top of the trim (2.7 uA at ss, 1.6 V, 85 C with low resistance), or the trim moves to switched MIM units of C2 and C3, which keep every current at its constant-gm value. Narrowing the range is no fix, because the crossings ff_passives_low and ff_hot_low_supply already take TRIM 0 and TRIM 15.

### Attempts

Attempts 1 to 4 ran on a copy of the project with the cells changed and the schematic core (`--schematic`), because the drawn core was not redrawn for them. Attempt 5 is the drawn core, in the section below. The drift is bp_f0_drift_trim's figure at slow_cold and TRIM 15 (`signoff sim signoff/biquad.toml drift --corner slow_cold --at trim=15 --schematic`). The code-0 margin is Gm3's range over the sigma of the DC current at V0 at slow_cold's trimmed code, TRIM 1 (`signoff sim signoff/biquad.toml offset --corner slow_cold --at trim=1 --samples 200` and `offset_range --corner slow_cold --at trim=1 --schematic`), which must stay at least 4 (doc/notes/offset-code0.md).

An operating point of the schematic at ss, 1.6 V, 85 C with low resistance showed where the headroom goes. From TRIM 9 to TRIM 15 the load mirrors' source falls from 1.367 V to 1.183 V through the 150 um degeneration, DP from 0.863 V to 0.61 V, the cascode bias from 0.448 V to 0.238 V and the mirror drains from 1.112 V to 0.976 V. The output copies' cascodes, whose drains sit near VCM, then keep only about 80 mV across them. The unit tails keep 127 mV, against 194 mV at TRIM 9. The section Headroom at the top of the trim gives the margins over saturation with the tone applied.

| Attempt | Drift at slow_cold, TRIM 15 (%) | Code-0 range over sigma at slow_cold, TRIM 1 | Outcome |
|---|---|---|---|
| as built, schematic | 16.13 | 425/103 = 4.1 (the offset runs of doc/notes/offset-code0.md) | misses the drift |
| 1, every unit tail, the tail reference and the cascode bias tails w=4 l=4 instead of w=2 l=4 | 17.46 | not run | worse, the tails do not set the loss |
| 2, every OTA mirror degeneration l=75 instead of l=150 | 8.62 | 450/136 = 3.3 | the drift is met, the code-0 budget fails |
| 3, degeneration l=110 | 8.58 | 450/116 = 3.9 | the drift is met, the code-0 budget fails by a little |
| 4, degeneration l=130 | 10.36 | 450/109 = 4.1 | both met at the points measured |
| 5, degeneration l=132 taken into the drawn core, extracted | 11.06 | 445/108 = 4.1 | both met, the stretch row missed |

The degeneration drop sets both figures in opposite directions. A longer resistor cuts the mirrors' offset currents and keeps the code-0 margin at a trimmed code, and a shorter one leaves the pairs and the output mirrors room at the current of TRIM 15. Attempts 2 to 4 ran on the schematic, and attempt 5 on the drawn core.

### Taken into the drawn core

Every res_high_po_0p35 degeneration of cells/nb_ota.spice and cells/nb_ota_single.spice is now l=132, drawn by layout/nb_ota.tcl as three segments of 44 um. The segments alone would have made each OTA 6 um narrower than the row of its cascode bias tails, and the OTA's width is now the larger of the two, so the OTAs keep their outline and nb_core's placement and wiring are unchanged. `make layout` and `signoff run signoff/core.toml` then ended with SIGNOFF PASS (DRC, LVS, core_function and the layout fault), core_function 0.477 dB at tt, 0.544 dB at slow_cold and 0.591 dB at fast_hot against 1 dB, and nb_core.area_um2 = 98,872 um² as before. signoff reported its lock check as not applicable, because no ../shared/lock lies beside this checkout.

| Figure on the extracted core | l=132 | l=150 | Run |
|---|---|---|---|
| bp_f0_drift_trim, worst (slow_cold, TRIM 15) | 11.06% | 17.07% | build/degeneration/drift |
| f0 at slow_cold and TRIM 15 at -40 C, 27 C and 85 C | 173.62, 162.60, 144.61 kHz | 172.13, 159.5, 132.27 kHz | build/degeneration/drift |
| function_typical at tt | 0.473 dB | 0.475 dB (datasheet) | build/degeneration/ac_codes |
| Worst magnitude error of the ac bench over the three corners | 0.591 dB (fast_hot) | 0.616 dB (datasheet) | build/degeneration/ac_codes |
| bp_q over the three corners | 1.022 to 1.035 | 1.024 to 1.036 (datasheet) | build/degeneration/ac_codes |
| f0_code0, f0_code15 at tt | 26.04, 100.87 kHz | 25.93, 100.91 kHz (datasheet) | build/degeneration/ac_codes |
| f0_monotonic at tt | 5.21% | not recorded | build/degeneration/ac_codes |
| trim_f0_error, worst | 0.87% (tt) | 0.78% | build/degeneration/trim |
| trim_steps, trim_steps_max | 2.83%, 5.45% | 2.82%, 5.44% | build/degeneration/trim |

The ac and codes runs were `signoff sim signoff/biquad.toml ac codes --corner tt,slow_cold,fast_hot -j 2 --out build/degeneration/ac_codes`. function_typical keeps 0.53 dB of margin and the worst corner 0.41 dB, more than the 0.2 dB that the Excess phase budget asks. The code rows at tt are met. The trimmed codes did not move (section The trim bench). The code-0 records at each trimmed code and at TRIM 0 are in doc/notes/offset-code0.md, section At the trimmed codes.

### Headroom at the top of the trim

The operating points were read at ss, 1.6 V, 85 C with low resistance and high capacitance, at code 15, with the 0.3 uA tone of the tran bench at f0/5 after the supply ramp. A development deck (not a project bench, kept only under build/) placed nb_top as the tran bench does, added that corner to a copy of the locked corners, and took the least value of |vds| - |vdsat| of each device over the last four of eight tone periods: `signoff sim build/degeneration/headroom/biquad.toml headroom --corner ss_hot_low_res_cap_high --at trim=9,15 --schematic -j 2 --out build/degeneration/headroom/run_schematic`, and the same in a copy of the commit before, with l=150. It reads device quantities by their schematic names, so it ran on the schematic core. The operating point at DC has no parasitic capacitance in it, and the tone at 19 kHz to 23 kHz is far below the core's poles.

| Least margin over the tone (mV) | TRIM 9, l=132 | TRIM 15, l=132 | TRIM 9, l=150 | TRIM 15, l=150 |
|---|---|---|---|---|
| Unit tail, Gm3 | 103.2 | 20.2 | 103.0 | 20.7 |
| Unit tail, Gm2 | 110.3 | 23.5 | 110.1 | 23.3 |
| Fast unit tail, Gm0 and Gm1 | 109.4 | 22.3 | 109.2 | 22.2 |
| Pair, Gm3 | 427.5 | 191.8 | 388.9 | 109.8 |
| Pair, Gm0 to Gm2, least | 460.0 | 235.4 | 424.4 | 171.2 |
| PMOS output copy mirror, Gm3 OP1 | 156.1 | 71.8 | 125.3 | 9.0 |
| PMOS output cascode, least of OP1 and ON2 of Gm1 to Gm3 | 44.0 | -122.6 | 44.0 | -128.0 |

The closed steering switch works in triode by design, and its drop is 2.1 mV at TRIM 9 and 3.4 mV at TRIM 15. The band-pass f0 at this crossing is 95.65 kHz at TRIM 9 and 116.25 kHz at TRIM 15 (107.28 kHz with l=150), the low-pass THD at the tone -68.3 dBc and -49.0 dBc (-39.9 dBc with l=150), and the supply current 64.9 uA and 112.1 uA.

The pairs keep 192 mV or more at TRIM 15, about 80 mV more than with l=150, and the output copy mirrors 72 mV against 9 mV, which fits the smaller drift and distortion at 85 C. The unit tails keep only 20 mV to 23 mV at TRIM 15 with either length, against the budget of 50 mV. Their drain is the pair's source, at VCM less the pair's gate-source voltage, which grows with the current of TRIM 15 whatever the degeneration. The PMOS output cascodes are out of saturation by about 100 mV to 128 mV at TRIM 15 with either length. The headroom budget of the Process trim section is set for the largest current after trimming, within one step of the untrimmed 1.51 uA, where every tail keeps 103 mV or more. TRIM 15 at this crossing is nearly 1.8 times that current, and no part that trims at 27 C takes it there. The shortfall at TRIM 15 is recorded and not fixed. A fix would lower the pairs' gate-source voltage at that current (a wider pair, outside the pair's planned inversion level) or move the trim to switched MIM units of C2 and C3, which keeps every current at its constant-gm value.

## Crossings

The crossings are in doc/notes/crossings.md.
