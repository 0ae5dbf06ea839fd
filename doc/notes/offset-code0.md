# Low-pass gain at code 0 and the OTA offset currents

At DC the two integrators pin V1 and V2 wherever Gm1 and Gm2 deliver no current, so V0 sits at Gm1's input offset and Gm3 alone must cancel every DC current left at V0. That current is the sum of five output offset currents: Gm0's OP1, Gm1's ON1 (through Gm0's gm), Gm2's OP1 and ON1, and Gm3's own ON1. At code 0 only five of Gm3's twenty units are on, so its range is five unit tails. When the needed current comes near that range, the Gm3 pair saturates, the loop opens and the low-pass gain collapses.

The offset currents come from the output mirrors, not from the pairs. Each tuned OTA's loads carry ten unit tails on each side at every code, and an output copy's offset is its mirror's gm times the threshold mismatch of three mirror pairs (two pfet_01v8_lvt, one nfet_01v8). The design now keeps those mirrors at the largest area that the pole budget allows, and moves the dummy pair drains off DP and DN so that the loads can grow.

## Design

| Block | Device | Before | Now |
|---|---|---|---|
| nb_ota | pfet_01v8_lvt loads, feeds and output copies | w=1.05 l=1.4 | w=1.2 l=1.8 |
| nb_ota | nfet_01v8 sink diodes and copies | w=0.55 l=2.3 | w=0.5 l=2.5 |
| nb_ota_single | pfet_01v8_lvt loads, feeds and output copy | w=1.05 l=1.4 | w=1.35 l=2 |
| nb_ota_single | nfet_01v8 sink diodes and copy | w=0.55 l=2.3 | w=0.6 l=3 |
| nb_unit | dummy pair drains | DP and DN | DUMMY_P and DUMMY_N, the load mirror drains of nb_ota |

The dummy pairs of idle units now return their current to the drain of each load mirror, below its cascode. The mirror still carries the same current at every code, so the copies and the low-pass gain ratio are unchanged, but DP and DN no longer carry twenty dummy drains each. At code 0 the load cascode carries only the signal pairs' current, so the mirror drain below it sits 60 mV to 85 mV lower than at code 15. That only adds drain voltage to the load mirror, and the small copy error it makes is in the code-0 figures below.

The lower W/L raises the mirror overdrive to 0.30 V at tt and 0.40 V at ss, 1.6 V, 85 C with low resistance, the limit of the headroom budget. A lower gm gives less offset current for the same threshold mismatch. At that crossing the output mirrors keep 0.15 V above their saturation voltage and the output cascodes 65 mV, as before. The nfet_01v8 overdrive is 0.39 V at the same crossing.

## Poles

Node poles were read in a development deck as the -3 dB frequency of each node's impedance, with an AC current into the node, the constant-gm bias and every output held at VCM. This method reads the path from DN through the sink node about 5% higher than ota-sink-pole.md did on the earlier cell (26.2 MHz against 25.0 MHz), so that path is held above 21 MHz here.

| Node at fast_hot | Before (MHz) | Now (MHz) |
|---|---|---|
| tuned OTA DP | 27.7 | 23.4 |
| tuned OTA sink node | 55.7 | 51.7 |
| tuned OTA path through DN and the sink node | 24.8 | 21.3 |
| Gm1 DP | 33.9 | 23.9 |
| Gm0 DP | 45.1 | 26.9 |

## Where the offset comes from

A development deck holds the inputs and outputs of all four OTAs at VCM, at code 0, and forms the current that Gm3 must supply from the five output currents. With 200 mismatch samples at slow_cold, switching the threshold mismatch of one device type on at a time gives its share.

| Mismatch source | Before, sigma (nA) | Now, sigma (nA) |
|---|---|---|
| all devices | 329 | 270 |
| pfet_01v8_lvt (loads, feeds, copies) | 281 | 224 |
| nfet_01v8 (sink mirrors, tails, switches) | 144 | 129 |
| nfet_01v8_lvt (pairs, dummy pairs, self-cascodes) | 52 | 46 |

The pairs and dummy pairs make under 3% of the variance. With all devices the sigma is 264 nA before and 217 nA now at tt, and 222 nA before and 183 nA now at fast_hot.

## Attempts

Every figure below is lp_dc_gain_db from the dcgain bench, mean minus and plus 3 sigma over 40 samples, from the schematic, with `signoff sim signoff/biquad.toml dcgain --corner slow_cold,tt,fast_hot --samples 40 -j 4` on a copy of the project holding the cells of each attempt. The run name follows each figure.

| Design | slow_cold (dB) | tt (dB) | fast_hot (dB) | Run |
|---|---|---|---|---|
| before, as committed | -119.8, +101.5 | -58.4, +51.3 | -27.2, +24.4 | base_dcgain |
| 1: pmos mirrors w=0.9 l=1.75, topology unchanged | -78.4, +70.3 | -0.48, +0.36 | -0.45, +0.34 | s1_dcgain |
| 2: dummy drains on the mirror drains, pmos w=1.35 l=1.8 | -0.80, +0.64 | -0.49, +0.40 | -0.46, +0.38 | x1_dcgain |
| 3: Gm0 and Gm1 with four fast units on smaller mirrors | -0.60, +0.54 | -0.51, +0.44 | -0.48, +0.41 | x3g_dcgain |
| taken: attempt 2 with the sizes of the table above | -0.58, +0.47 | -0.45, +0.37 | -0.43, +0.35 | final_dcgain |

Before, two or three samples at each corner had Gm3 saturated. Attempt 1 left one sample saturated at slow_cold, because with twenty dummy drains on DP the mirror could not grow much before its pole fell. Attempt 2 met the row, but one sample sat at -1.0 dB at slow_cold and the path through DN and the sink node fell to 20.6 MHz. Attempt 3 cut the Gm0 and Gm1 offset currents with their tail current, but doubled the mismatch of the high-pass gain (sigma at 400 kHz and code 0, tt, 0.51 dB against 0.29 dB before), so it was not taken. The design taken keeps Gm0 and Gm1 as they were, stays inside the 0.4 V overdrive budget, and its worst sample is -0.45 dB at slow_cold. Its high-pass gain sigma at the same point is 0.23 dB.

## Margin of the first repair

With a DC current forced into V0 at nominal process, the low-pass gain at code 0 stayed within 0.5 dB of its nominal value up to about 650 nA at slow_cold, 600 nA at tt and 500 nA at fast_hot. Against the sigma of the needed current, that range was 2.4 sigma at slow_cold and 2.8 sigma at tt and fast_hot. A 200-sample dcgain run then lost the low-pass output in one sample at tt and one at slow_cold (gain below -100 dB), while the 40 samples of the locked row passed.

## Other rows after the first repair

| Row | Before | Now |
|---|---|---|
| function_typical at tt (dB) | 0.686 | 0.722 |
| phase_typical at tt (deg) | 6.01 | 6.17 |
| bp_q over the three corners | 1.036 to 1.043 | 1.037 to 1.044 |
| bp_q_ss_hot | 1.042 | 1.043 |
| gm0_loop_margin, worst (deg) | 64.7 | 59.0 |
| f0_code0, f0_code15 at tt (kHz) | 25.87, 103.53 | 25.97, 103.48 |
| f0_monotonic at tt (%) | 5.28 | 5.35 |
| power at tt (uW) | 77.8 | 77.8 |
| lp_thd at slow_cold (dBc) | -63.5 | -63.7 |
| function_corners at slow_cold (dB) | 0.51 | 0.53 |
| lp_thd_ss_hot (dBc) | -68.1 | -69.3 |
| bp_f0_drift at tt (%) | 4.87 | 4.88 |
| fixed_bias_drift at tt (%) | 16.43 | 16.44 |
| bias_startup over the three corners (us) | 9.8 to 11.4 | 9.8 to 11.4 |

These come from the schematic, with `signoff sim signoff/biquad.toml ac loop --corner tt,slow_cold,fast_hot`, `codes power drift drift_fixed --corner tt`, `tran --corner slow_cold` and `startup --corner tt,slow_cold,fast_hot` (runs final_ac_loop, final_tt_rows, final_tran_slow_cold and final_startup, and base_ac_loop, base_power_codes, base_drift_tran_tt, base_drift_fixed, base_tran_slow_cold and base_startup before).

## Degenerated mirrors

The second repair brings Gm3's code-0 range to at least 4 sigma of the needed current at every corner. The offset current of a mirror copy carrying I is 2I·ΔVth/(Vov + 2·Vr), where Vr is the drop across a source resistor. Every PMOS mirror device of nb_ota and nb_ota_single now has its own res_high_po of w=0.35 l=150 from VDD to its source, which drops 0.18 V at tt and 0.23 V at ss, 1.6 V, 85 C with low resistance. The devices are wide and short (W/L 13 in nb_ota, 10 in nb_ota_single), so that the whole drop from VDD to DP at that crossing is 0.73 V against 0.78 V in the first cut, and the pairs keep their headroom. The NMOS sink mirrors of nb_ota keep W/L 0.2 on 2.6 times the area (w=0.8 l=4), which the sink node's pole margin allowed.

The lower diode conductance and the larger PMOS devices lower the mirror poles, and the band-pass Q rose to 1.045 at tt and function_typical to 0.89 dB. A res_high_po of w=1.41 l=4 in series with each MIM capacitor (XR2 and XR3 in nb_core) adds a lead that grows with frequency like the lag and cancels it at every code. A longer resistor cancels more phase but lifts the low-pass and band-pass outputs at 10·f0, so l=4 was taken from the sweep below.

### Attempts

The sigma of the needed current comes from benches/offset.sp with 200 mismatch samples, and the range from benches/offset_range.sp at nominal process (`make offset`, which runs both). The drop is VDD minus Gm3's DP at ss, 1.6 V, 85 C with low resistance (`signoff sim signoff/biquad.toml offset --corner slow_cold --at temp=85`). Each attempt ran on a copy of the project holding its cells.

| Design | sigma slow_cold (nA) | sigma tt (nA) | sigma fast_hot (nA) | Drop at the crossing (V) |
|---|---|---|---|---|
| first repair, as committed | 271 | 218 | 183 | 0.782 |
| 4: nb_ota PMOS w=4 l=0.7 with l=176 of res_high_po | 182 | 151 | 130 | 0.845 |
| 5: nb_ota PMOS w=6 l=0.6 with l=130 | 188 | 155 | 134 | 0.710 |
| 6: nb_ota PMOS w=8 l=0.8 with l=130 | 181 | 150 | 130 | 0.739 |
| 7, taken: nb_ota PMOS w=8 l=0.6 with l=150 and NMOS w=0.8 l=4, nb_ota_single PMOS w=6 l=0.6 with l=150 | 134 | 110 | 93.6 | 0.734 |

Attempt 4 reached only 3.6 sigma at slow_cold and used 63 mV more drop than the first cut. Attempts 5 and 6 kept the drop, but Gm0, still undegenerated, then carried the largest share (111 nA at slow_cold). Attempt 7 degenerates Gm0 as well and enlarges the NMOS sinks.

| Corner | Range, sourcing (nA) | Range, sinking (nA) | sigma (nA) | Range over sigma |
|---|---|---|---|---|
| tt | 625 | 600 | 110 | 5.5 |
| slow_cold | 675 | 675 | 134 | 5.0 |
| fast_hot | 525 | 475 | 93.6 | 5.1 |

The sigma comes from the OTA schematics in every run. The range came out the same, to its 25 nA step, when `make offset` ran again with the drawn core in place (offset_range on the extracted netlist).

With 200 samples, `signoff run signoff/biquad.toml` gives lp_dc_gain_200 from -0.28 dB to +0.12 dB at tt, and `make dcgain-corners` gives -0.30 dB to +0.12 dB at slow_cold and -0.28 dB to +0.13 dB at fast_hot. No sample lies outside -1 dB to 1 dB. These runs used the schematic with estimated wire loads. On the drawn core, `signoff run signoff/biquad.toml` gives lp_dc_gain_200 from -0.24 dB to +0.16 dB at tt, and `make dcgain-corners` gives -0.26 dB to +0.16 dB at slow_cold and -0.24 dB to +0.17 dB at fast_hot. A rerun of `make dcgain-corners` in a clone of commit 279f3d8 gave the same figures.

### Series resistor

`signoff sim signoff/biquad.toml ac --corner tt,slow_cold,fast_hot` on attempt 7 with each length of the series resistor (schematic, estimated wire loads):

| Series resistor l (um) | bp_q at tt | function_typical at tt (dB) | Worst error over the three corners (dB) |
|---|---|---|---|
| none | 1.045 | 0.89 | 1.04 |
| 3 | 1.025 | 0.45 | 0.61 |
| 4, taken | 1.020 | 0.38 | 0.51 |
| 5 | 1.015 | 0.42 | 0.50 |
| 7.5 | 1.003 | 0.72 | 0.79 |
| 10 | 0.992 | 1.08 | 1.14 |

## Rows after the second repair

`signoff run signoff/biquad.toml` on the schematic met every row. bp_q lies from 1.020 to 1.028, function_typical is 0.38 dB, function_corners 0.37 dB at worst, lp_thd -60.6 dBc at worst, gm0_loop_margin 57.6 degrees at worst, bias_startup 11.4 us at worst, power 77.8 uW and lp_dc_gain from -0.28 dB to +0.17 dB. Power did not change, since the resistors carry the mirror currents that already flowed.

## At the trimmed codes

The records of this section are taken with every OTA mirror degeneration at l=132, which replaced l=150 so that bp_f0_drift_trim is met at the top of the trim (doc/notes/trim.md, Drift at the ends of the trim). The figures with l=150 stand beside them where they were recorded. Each degeneration now drops 0.15 V to 0.17 V at tt and 0.205 V at ss, 1.6 V, 85 C with low resistance (against 0.233 V with l=150), and the whole drop from VDD to Gm3's DP at that crossing is 0.701 V (against 0.737 V), from the operating point of the headroom runs of doc/notes/trim.md.

A part is trimmed once so that f0 at code 15 lies nearest 100 kHz, and a trim that lowers f0 lowers every current with it. The code-0 budget (Gm3's range at least 4 sigma of the DC current at V0, no sample of 200 outside -1 dB to 1 dB) is therefore judged at the code that each corner's part takes as well as at the default TRIM 9.

### Trimmed codes

The trim bench (`signoff sim signoff/biquad.toml trim --corner tt,slow_cold,fast_hot -j 2 --out build/degeneration/trim`) gives the band-pass f0 at code 15 at every trim code, nominal, on the extracted core with nb_bias and nb_decode as schematics. With l=150 the same figures came from `signoff sim signoff/biquad.toml ac --corner tt,slow_cold,fast_hot --at trim=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 -j 2 --out build/code0/ac_trim_sweep` and lay within 0.9% of these.

| TRIM | tt (kHz) | slow_cold (kHz) | fast_hot (kHz) |
|---|---|---|---|
| 0 | 75.22 | 97.06 | 74.31 |
| 1 | 77.35 | 99.88 | 76.44 |
| 2 | 79.63 | 102.92 | 78.72 |
| 8 | 97.13 | 126.31 | 96.28 |
| 9 | 100.87 | 131.33 | 100.05 |
| 10 | 104.99 | 136.85 | 104.20 |
| 15 | 132.65 | 173.62 | 132.21 |

The trimmed code is 9 at tt (+0.87%) and at fast_hot (+0.05%), the default, and 1 at slow_cold (-0.12%), the same codes as with l=150. Only slow_cold's part moves, by eight codes, so its R is 29/21 = 1.38 times the default's and every current falls with it. The Makefile holds these codes as TRIMMED.

### Range and sigma

`make offset JOBS='-j 2'` ran benches/offset.sp with 200 mismatch samples and benches/offset_range.sp at nominal process, first at the default trim (runs build/offset and build/offset_range) and then at each corner's trimmed code (build/offset_trimmed/CORNER and build/offset_range_trimmed/CORNER, one `signoff sim ... --corner CORNER --at trim=N` call for each corner). The sigma comes from the OTA schematics with nb_bias's schematic, the range from the extracted core. At tt and fast_hot the trimmed code is the default, and the trimmed runs gave the same figures to the last digit.

| Corner | TRIM | Range, sourcing (nA) | Range, sinking (nA) | sigma (nA) | Range over sigma | Degeneration drop (V) |
|---|---|---|---|---|---|---|
| Corner | TRIM | Range, sourcing (nA) | Range, sinking (nA) | sigma (nA) | Range over sigma | Degeneration drop (V) | Range over sigma with l=150 |
|---|---|---|---|---|---|---|---|
| tt | 9, default and trimmed | 625 | 600 | 107 | 5.6 | 0.152 to 0.167 | 5.8 |
| slow_cold | 9, default | 675 | 675 | 130 | 5.2 | 0.129 to 0.144 | 5.2 |
| slow_cold | 1, trimmed | 450 | 425 | 108 | 3.9 to 4.2, 4.1 at 5 nA steps | 0.080 to 0.091 | 4.1 |
| fast_hot | 9, default and trimmed | 525 | 475 | 92.1 | 5.2 | 0.168 to 0.182 | 5.4 |

The range over sigma takes the smaller direction. The range search steps 25 nA, so the slow_cold part at TRIM 1 loses 0.5 dB between 425 nA and 450 nA sinking, which is 3.9 to 4.2 sigma. A development copy of benches/offset_range.sp that steps 5 nA from 400 nA (`signoff sim` of that copy at slow_cold with `--at trim=1`, run build/degeneration/range_fine/slow_cold_trim1, not a project bench) found 445 nA sinking and 455 nA sourcing, so the margin there is 445/108 = 4.1 sigma. It meets the budget of 4 sigma with little to spare, and a sigma from 200 samples is itself uncertain by about 5%. With l=150 the same part had 425 nA to 450 nA against 103 nA. Trimming from 9 to 1 cuts the range by 0.65 and the sigma only by 0.83, because the degeneration drop of the OTA mirrors falls with the current (from about 0.136 V to 0.086 V at slow_cold) while their threshold mismatch stays. The shorter degeneration raises every sigma by 3% to 5%.

For the datasheet, `signoff sim signoff/biquad.toml offset --corner tt --samples 200 --at trim=0,15 -j 2 --out build/code0/offset_tt_trims` and `signoff sim signoff/biquad.toml offset_range --corner tt --at trim=0,15 -j 2 --out build/code0/offset_range_tt_trims` give both ends of the trim at tt with l=150. No corner's part takes them there. TRIM 0 with l=132 is in the section Fixes, and TRIM 15 was not run again.

| Corner | TRIM | Range, sourcing (nA) | Range, sinking (nA) | sigma (nA) | Range over sigma |
|---|---|---|---|---|---|
| tt | 0, l=150 | 375 | 375 | 84.4 | 4.4 |
| tt | 15, l=150 | 925 | 925 | 125 | 7.4 |

With l=150 the sigma at the default trim was 6% to 8% below the figures of the second repair (110, 134 and 93.6 nA), which were taken before the bias gained its trim chain and the lines of the power-down. The cause of that difference was not isolated.

### Low-pass gain in 200 samples

lp_dc_gain_db from the dcgain bench at code 0, 200 mismatch samples each, on the extracted core with nb_bias and nb_decode as schematics. `make dcgain-corners JOBS="-j 2"` ran the default at slow_cold and fast_hot (build/dcgain_corners) and slow_cold at its trimmed code (build/dcgain_trimmed/slow_cold). The target skips a trimmed code that is the default, which the run before it already covers. `signoff sim signoff/biquad.toml dcgain --corner tt --samples 200 --at trim=0,9 -j 2 --out build/code0/dcgain_tt_trim0` gave tt at the default, which is also its trimmed code, and at TRIM 0, the lowest current the trim can set (row lp_dc_gain_trim0).

| Corner | TRIM | Lowest (dB) | Highest (dB) | sigma (dB) | Samples outside -1 dB to 1 dB |
|---|---|---|---|---|---|
| tt | 9, default and trimmed | -0.280 | +0.126 | 0.069 | none |
| tt | 0 | -0.364 | +0.176 | 0.089 | none |
| slow_cold | 9, default | -0.316 | +0.135 | 0.076 | none |
| slow_cold | 1, trimmed | -0.400 | +0.192 | 0.096 | none |
| fast_hot | 9, default and trimmed | -0.289 | +0.129 | 0.070 | none |

These are the figures with l=150. With l=132, `make dcgain-corners JOBS='-j 2'` ran again (build/dcgain_corners and build/dcgain_trimmed/slow_cold). Each of its runs also gives row lp_dc_gain_trim0, which carries TRIM 0 with it, so slow_cold and fast_hot at TRIM 0 came from the same call. `signoff sim signoff/biquad.toml dcgain --corner tt --samples 200 --at trim=0,9 -j 2 --out build/degeneration/dcgain_tt_trim0` gave tt. The sigma is the standard deviation of the 200 samples.

| Corner | TRIM | Lowest (dB) | Highest (dB) | sigma (dB) | Samples outside -1 dB to 1 dB |
|---|---|---|---|---|---|
| tt | 9, default and trimmed | -0.270 | +0.146 | 0.076 | none |
| tt | 0 | -0.330 | +0.206 | 0.100 | none |
| slow_cold | 9, default | -0.304 | +0.160 | 0.083 | none |
| slow_cold | 1, trimmed | -0.359 | +0.217 | 0.109 | none |
| slow_cold | 0 | -0.366 | +0.223 | 0.112 | none |
| fast_hot | 9, default and trimmed | -0.265 | +0.148 | 0.076 | none |
| fast_hot | 0 | -0.329 | +0.202 | 0.097 | none |

Every sample of every run lies inside the limit, the lowest -0.366 dB at slow_cold and TRIM 0. Sample 140 is the lowest in every run with l=132. Against l=150 the sigma grows by 9% to 10% at the default, 12% at TRIM 0 at tt and 14% at the trimmed slow_cold part, while the lowest sample there moved from -0.400 dB to -0.359 dB.

With l=150 the same sample (59) was the lowest in every run. The spread grows by about a quarter at the trimmed slow_cold part and at TRIM 0 at tt, where the offset current takes a larger share of Gm3's smaller range, but every sample stays well inside the limit. At the default the extremes differ by up to 0.06 dB from those of the second repair, which came before the bias gained its trim chain.

### Usable input at code 0

The figures of this section were taken with l=150 and were not run again with l=132, whose sigma is 3% to 5% higher at the default and the trimmed codes (section Range and sigma). The usable input at code c is 5 + c unit tails less 3 sigma of the DC current at V0 (doc/notes/linearity.md). Gm3's tail at code 0 comes from `signoff sim build/code0/linearity/biquad.toml linearity --corner tt,slow_cold,fast_hot --at code=0 --at steps=0 --at trim=0,1,9,15 -j 2 --out build/code0/linearity/tails`, where build/code0/linearity/biquad.toml is signoff/biquad.toml with the linearity bench added, as `make linearity` writes it. The sigma is the one of the tables above.

| Corner | TRIM | Gm3's tail (nA) | 3 sigma (nA) | Usable input (nA) |
|---|---|---|---|---|
| tt | 0 | 377.5 | 253.2 | 124.3 |
| tt | 9 | 620.5 | 309 | 311.5 |
| tt | 15 | 1041.9 | 375 | 666.9 |
| slow_cold | 1, trimmed | 423.5 | 309 | 114.5 |
| slow_cold | 9 | 676.6 | 372 | 304.6 |
| fast_hot | 9 | 550.3 | 265.8 | 284.5 |

The trimmed slow_cold part keeps 114.5 nA, against the hand estimate of 75 nA to 110 nA. Gm3's tail at code 0 at TRIM 0, 1, 9 and 15 from the same run is 404.2, 423.5, 676.6 and 1153.1 nA at slow_cold and 345.1, 360.0, 550.3 and 895.2 nA at fast_hot, but the sigma was not run at those points.

The usable input was checked as in doc/notes/linearity.md, with 3 sigma forced into V0 in each direction and a tone of the usable input, by `signoff sim build/code0/linearity/biquad.toml linearity --corner CORNER --at code=0 --at steps=0 --at trim=N --at amplitude=USABLE --at forced=3SIGMA,-3SIGMA -j 2 --out build/code0/linearity/forced_CORNER_trimN`.

| Corner | TRIM | Forced (nA) | Tone (nA) | THD (dBc) | Gain error at the tone (dB) | DC low-pass output (nA) |
|---|---|---|---|---|---|---|
| slow_cold | 1 | 309 | 114 | -20.25 | -0.23 | -304.4 |
| slow_cold | 1 | -309 | 114 | -17.41 | -0.36 | 309.8 |
| tt | 0 | 253.2 | 124 | -20.06 | -0.19 | -248.3 |
| tt | 0 | -253.2 | 124 | -17.02 | -0.32 | 255.3 |

The low-pass output held in all four runs, and its DC output followed the forced current within 5 nA.

### Fixes

With l=150 every corner's trimmed part met the code-0 budget, and no cell changed for it. The degeneration was then shortened to l=132 for bp_f0_drift_trim (doc/notes/trim.md), which costs part of that margin, and the runs below judge it again at the lowest current of the trim. No corner's part takes TRIM 0, but a part between the corners might. `signoff sim signoff/biquad.toml offset --corner tt,slow_cold,fast_hot --samples 200 --at trim=0 -j 2 --out build/degeneration/offset_trim0` and `signoff sim signoff/biquad.toml offset_range --corner tt,slow_cold,fast_hot --at trim=0 -j 2 --out build/degeneration/offset_range_trim0` give the range there. Where the 25 nA step left the margin near 4, the development copy of benches/offset_range.sp with 5 nA steps from 250 nA (run build/degeneration/range_fine/trim0) gives the finer range.

| Corner | TRIM | Range, sourcing (nA) | Range, sinking (nA) | Range at 5 nA steps, sourcing and sinking (nA) | sigma (nA) | Range over sigma | With l=150 |
|---|---|---|---|---|---|---|---|
| tt | 0 | 375 | 375 | 395, 375 | 88.3 | 4.2 | 4.4 |
| slow_cold | 0 | 425 | 425 | 435, 430 | 106 | 4.1 | 4.2 |
| fast_hot | 0 | 325 | 300 | 330, 310 | 76.4 | 4.1 | 4.1 |
| slow_cold | 1, trimmed | 450 | 425 | 455, 445 | 108 | 4.1 | 4.1 to 4.4 |

The lowest current of the trim keeps 4.06 sigma at slow_cold and fast_hot, and the trimmed slow_cold part 4.12 sigma, so the code-0 budget is met at every trimmed code and at TRIM 0 with about 0.1 sigma to spare. No sample of the 200-sample dcgain runs lies outside -1 dB to 1 dB at any corner's default, trimmed code or TRIM 0. A longer degeneration would buy back code-0 margin at the cost of the drift at the top of the trim (attempts of doc/notes/trim.md), and the trim moved to switched MIM units of C2 and C3 remains the fix that keeps both.
