# Real-number model

model/nb_biquad.sv integrates the state equations of the biquad's signal flow with real-valued currents. Node V0 carries the input, the outputs of Gm0, Gm2 and Gm3 that feed it, and its capacitance C0. Gm1 drives V1 and Gm2 drives V2, each through its series resistor into its MIM capacitor, so v1 = vc2 + R2·i1 with C2·dvc2/dt = i1, and likewise for V2. Each output copy of each transconductor is a path of its own, thirteen in all: a table of the current it delivers against the voltage that drives it, with the tail limit at its ends, behind a first-order lag tau·dI/dt = table(v) - I. The lag equals Gm·(1 - s·tau) to first order in omega·tau. The literal form would put a right-half-plane pole on the Gm0 loop at V0, so it is not used. C2 and C3 take the trapezoidal rule, and V0 and the lags the second-order backward difference, at 500 steps a period of f0.

Its ports are those of nb_top without the supply, VCM and the code, which the parameter file fixes.

| Port | Kind | Meaning |
|---|---|---|
| iin | real, A | input current into V0 |
| pd | logic | power-down, high to turn every tail off |
| trim0 to trim3 | logic | process trim, trim3 the most significant bit |
| ilp, ihp, ibp, ibs, iap | real, A | output currents |

With pd high every output carries zero current, at once and at every step, and no state moves. V0, the capacitor states of C2 and C3, V1, V2 and every lag keep the values they had when PD rose, whatever the input does, and when PD falls the model goes on from them. In the drawn circuit V1 and V2 float on their capacitors as well, while the input clamp ties V0 to VCM, within the few tens of millivolts that V0 swings about it. The wake, with the bias start and the slewing of the integrators, is left to the wake bench on the extracted core.

TRIM sets R in nb_bias to 30 - TRIM segments, which scales every tail with IB and every pair's gm with the constant-gm law. The parameter file holds, for each trim code, the ratios of IB and of a pair device's gm to their values at the default code. A path of Gm2 or Gm3 then delivers ib·table(gm/ib·v), so its slope follows the gm ratio and its tail the IB ratio, and f0 follows the square root of the product of the two scaled Gm, that is the gm ratio itself. Gm0 and Gm1 scale alike, and only their ratio enters H0, f0 and Q, so their tables stay at the default code. The lags, C0 and the node values stay at the default code as well.

model/nb_biquad_measure.sv measures the model. Its f0 mode applies a 1 nA current step about the model's own DC point and takes the band-pass response from the record, then finds f0 and Q from the -3 dB edges as the ac bench does. Its response mode prints the five responses from the small-signal solution of the same equations, and its thd mode runs a sine and takes the low-pass THD over harmonics 2 to 10 from the last period.

## Parameters

benches/model.py is the command bench `model`. At its corner it runs four simulations and the model, and shares nothing between runs.

| Step | Deck | What it gives |
|---|---|---|
| Trim | benches/model_trim.spice | nb_bias at each of the 16 trim codes in one deck, each after a supply ramp, with the tail reference diode of nb_core on IB and one nb_unit steered into its pair as the replica of a pair device at M1's density; IB is read at 95 us and must agree within 0.1% at 195 us, and the pair's gm comes from the difference of its drain currents at -2 mV and +2 mV of input |
| Blocks | benches/model_blocks.spice | the four transconductor schematics as connected in nb_core, with nb_bias and the tail diode, each driven at its moving input with every output held at VCM; a slow ramp gives each path's table from -0.4 V to 0.4 V in 2 mV steps, and AC gives each path's lag |
| Nodes | benches/model_admittance.spice | the extracted core at its operating point with V0, V0SENSE, V1 and V2 held at VCM; AC on each in turn gives R2, C2, R3 and C3 as the series branch whose impedance equals 1/Y of V1 or V2, and C0 from V0 and V0SENSE joined |
| Model | model/nb_biquad_measure.sv in Icarus | band-pass f0 and Q |
| Core | benches/ac.sp on the extracted core | band-pass f0 and Q |

The trim table and the block tables are taken at the default trim of benches/trim.spice (9), and the model runs at that code unless its measuring top is given +trim=CODE. The lag and the node values are taken at the f0 that the block transconductances and the node capacitances themselves give, never at the core's own f0. Nothing in the trim table comes from the filter's f0 either. The node admittances hold the gate and wiring capacitance of V1 and V2 that a sum of MIM values misses, and the phase lead of the series resistors.

`signoff sim signoff/biquad.toml model --corner tt,slow_cold,fast_hot -j 2 --out build/model/trim_corners_settled`, on the drawn core with the input clamp and the trim chain in nb_bias, gave these parameters and figures. An earlier run of the same command without the settling check on IB (--out build/model/trim_corners) printed every figure and wrote every trim table the same.

| Corner | Gm0, Gm1, Gm2 (uS) | tau Gm0, Gm1, Gm2 (ns) | C2, C3 (pF) | R2, R3 (kOhm) | C0 (pF) |
|---|---|---|---|---|---|
| tt | 13.20, 13.20, 13.20 | 12.0, 18.5, 33.8 | 21.15, 21.14 | 1.65, 1.65 | 0.411 |
| slow_cold | 15.18, 15.20, 15.20 | 10.3, 15.7, 29.8 | 18.82, 18.81 | 1.36, 1.36 | 0.423 |
| fast_hot | 11.70, 11.67, 11.66 | 14.7, 22.8, 39.5 | 18.78, 18.77 | 1.92, 1.92 | 0.402 |

### Trim table

The same run wrote this table into each corner's parameters.txt and printed it as trimN_ib_ratio and trimN_gm_ratio. At the default code 9, IB is 0.993 uA at tt, 1.083 uA at slow_cold and 0.880 uA at fast_hot, and the replica pair device's gm 0.674 uS, 0.779 uS and 0.602 uS.

| TRIM | Segments | tt IB | tt gm | slow_cold IB | slow_cold gm | fast_hot IB | fast_hot gm |
|---|---|---|---|---|---|---|---|
| 0 | 30 | 0.6085 | 0.7423 | 0.5974 | 0.7345 | 0.6272 | 0.7488 |
| 1 | 29 | 0.6364 | 0.7636 | 0.6259 | 0.7562 | 0.6543 | 0.7697 |
| 2 | 28 | 0.6673 | 0.7863 | 0.6574 | 0.7795 | 0.6841 | 0.7921 |
| 3 | 27 | 0.7008 | 0.8104 | 0.6916 | 0.8042 | 0.7164 | 0.8157 |
| 4 | 26 | 0.7384 | 0.8367 | 0.7303 | 0.8313 | 0.7524 | 0.8413 |
| 5 | 25 | 0.7793 | 0.8643 | 0.7723 | 0.8597 | 0.7915 | 0.8684 |
| 6 | 24 | 0.8253 | 0.8943 | 0.8195 | 0.8906 | 0.8352 | 0.8976 |
| 7 | 23 | 0.8762 | 0.9264 | 0.8719 | 0.9237 | 0.8835 | 0.9288 |
| 8 | 22 | 0.9350 | 0.9622 | 0.9329 | 0.9608 | 0.9389 | 0.9634 |
| 9 | 21 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| 10 | 20 | 1.0748 | 1.0417 | 1.0774 | 1.0433 | 1.0699 | 1.0402 |
| 11 | 19 | 1.1599 | 1.0870 | 1.1656 | 1.0904 | 1.1492 | 1.0837 |
| 12 | 18 | 1.2605 | 1.1379 | 1.2702 | 1.1435 | 1.2423 | 1.1323 |
| 13 | 17 | 1.3763 | 1.1934 | 1.3903 | 1.2014 | 1.3492 | 1.1852 |
| 14 | 16 | 1.5148 | 1.2560 | 1.5340 | 1.2667 | 1.4762 | 1.2446 |
| 15 | 15 | 1.6793 | 1.3259 | 1.7042 | 1.3395 | 1.6268 | 1.3105 |

Between codes 8 and 10 the table gives d ln gm/d ln R = -0.83 at tt, -0.86 at slow_cold and -0.80 at fast_hot, and d ln IB/d ln R = -1.46, -1.51 and -1.37, so gm/IB rises towards the low currents of the low codes, as in moderate inversion. The replica's pair drains sit at VCM, not at the diode voltage of the loads. A copy of the tt trim deck of the earlier run with both drains 0.25 V lower (trim_drain.sp in build/model/trim_corners/spec/model/tt) moved the default gm by 0.15% and no ratio by more than 0.1%.

## Agreement with the extracted core

Both at the default trim, from the run above.

| Corner | Model f0 (kHz) | Core f0 (kHz) | bp_f0_error_pct | Model Q | Core Q |
|---|---|---|---|---|---|
| tt | 100.47 | 100.78 | 0.30 | 1.012 | 1.024 |
| slow_cold | 130.57 | 131.06 | 0.37 | 1.020 | 1.033 |
| fast_hot | 100.09 | 100.60 | 0.51 | 1.020 | 1.037 |

model_agreement allows 3%, and the budget for what the model leaves out is 1.5%. The model sits 0.3% to 0.5% low at every corner, and its Q 0.012 to 0.017 low. Both come mostly from the drawn wiring on the transconductors' inner nodes, DP, DN and the mirror gates (22 fF to 49 fF, doc/notes/core-layout.md), which slows the mirror poles of the drawn core but not of the block schematics. In the extracted core the phase of Gm1's path from V0 to V1 gives a lag of 28.7 ns at tt, against 18.5 ns in the block simulation.

### At the ends of the trim

At code 15 and tt, the model of the earlier run (`vvp -n measure.vvp +params=parameters.txt +mode=f0 +trim=CODE` in build/model/trim_corners/spec/model/tt) is compared with `signoff sim signoff/biquad.toml ac --corner tt --at trim=0,15 -j 2 --out build/model/ac_trim` on the extracted core. No row judges this comparison.

| TRIM | Model f0 (kHz) | Core f0 (kHz) | Difference (%) | Model Q | Core Q |
|---|---|---|---|---|---|
| 0 | 74.36 | 75.18 | -1.09 | 1.009 | 1.028 |
| 9 | 100.47 | 100.78 | -0.30 | 1.012 | 1.024 |
| 15 | 133.72 | 132.21 | +1.14 | 1.016 | 1.019 |

The model's f0 moves further over the trim than the core's, by 0.8% at TRIM 0 and 1.4% at TRIM 15: 0.740 and 1.331 of its default f0, against 0.746 and 1.312. Edited copies of that parameter file, beside it in the same folder, separate two parts. With every lag at zero (lagless.txt) the model's f0 moves by 0.743 and 1.325, the replica's gm ratios, so the table's arithmetic is exact, and the core's f0 moves less than the replica's gm, by 0.5% at TRIM 0 and 1.0% at TRIM 15. That part lies in the core and was not traced further. With every lag divided by the gm ratio of code 0 or 15 (lag0_all.txt, lag15_all.txt), as mirrors whose poles follow the current would give, the model reads 74.59 kHz and 133.20 kHz, so the lags that stay at the default code add 0.3% to 0.4%. Both parts are inside model_agreement's 3% but take most of the 1.5% budget at the ends of the trim.

## Records

`make model-records` runs the command bench model_records at tt, slow_cold and fast_hot. At each corner it characterises the blocks and the nodes again at every code and at -40 C, 0 C, 27 C, 55 C and 85 C, runs the model's f0 at each, and at the corner's own temperature also the five responses from 1 kHz to 10 MHz and the low-pass THD at f0/5 for nine input amplitudes at every code. It took 28 minutes on 3 cores. The tables below are printed by `python3 model/records_tables.py build/model_records/spec/model_records build/linearity/linearity.csv` from that run and from `make linearity`. A rerun of `make model-records` in a clone of commit 73cd1b5 took 31 minutes on 3 cores, and with the linearity data of `make linearity` in a clone of commit 279f3d8 the script printed every table row below again, unchanged. Since the trim was added, the records bench also runs the trim deck once for each temperature and writes its table into every parameter file. `signoff sim signoff/biquad.toml model_records --corner tt --out build/model/records_tt` ran it at tt alone in 40 minutes on one core and printed records_f0_drift_code15_pct = 4.604 and records_f0_drift_code0_pct = 5.568, against 4.67% and 5.63% in the tables below. The tables were not printed again from that run, and every one is at the default trim.

The model's THD was first compared with the extracted core's at codes 0, 5, 10 and 15 (`make linearity`, doc/notes/linearity.md). At code 0 the two agree within 0.1 dB at every corner, and at code 15 the model reads 0.8 dB to 1.0 dB lower. The THD comes from the tail limit of Gm3's transfer, which the block tables hold, so the sweep against amplitude rests on it. Beyond Gm3's tail current the output is lost, and the THD there only says so. An input a few times the tail can leave the model's low-pass output at its limit for most of the period, so those entries (the -9 dBc to 0 dBc ones) carry no meaning beyond that.

The model's f0 drift at code 15 agrees with the drift bench on the extracted core: 4.67% against 4.83% at tt, 4.69% against 4.70% at slow_cold and 5.22% against 5.20% at fast_hot. The drift grows towards code 0, to 8.2% at fast_hot, still inside the ±15% that the specification sets at code 15. The smallest step between codes stays above 5% at every temperature and corner.

The five responses at every code are in responses.csv of each corner's run folder. Against the ideal biquad at the model's own f0 and Q, their largest magnitude error grows from 0.05 dB at code 0 to 0.32 dB at code 15 at tt, where the extracted core gives 0.48 dB (function_typical), the difference again being the drawn lag that the block simulations lack.

### Model f0 at tt (kHz) and its change from 27 C (%)

| Code | -40 C | 0 C | 27 C | 55 C | 85 C | Worst change (%) |
|---|---|---|---|---|---|---|
| 0 | 27.15 | 26.36 | 25.82 | 25.24 | 24.37 | -5.63 |
| 1 | 32.36 | 31.46 | 30.80 | 30.09 | 29.16 | -5.35 |
| 2 | 37.53 | 36.51 | 35.81 | 35.00 | 33.93 | -5.25 |
| 3 | 42.72 | 41.56 | 40.77 | 39.92 | 38.72 | -5.02 |
| 4 | 47.92 | 46.63 | 45.75 | 44.80 | 43.50 | -4.90 |
| 5 | 53.12 | 51.70 | 50.75 | 49.66 | 48.27 | -4.89 |
| 6 | 58.34 | 56.82 | 55.71 | 54.50 | 53.04 | -4.80 |
| 7 | 63.62 | 61.84 | 60.63 | 59.37 | 57.85 | +4.92 |
| 8 | 68.74 | 66.88 | 65.62 | 64.30 | 62.65 | +4.75 |
| 9 | 73.95 | 72.03 | 70.66 | 69.14 | 67.36 | -4.67 |
| 10 | 79.24 | 77.03 | 75.55 | 74.01 | 72.21 | +4.88 |
| 11 | 84.37 | 82.13 | 80.64 | 78.95 | 76.92 | +4.63 |
| 12 | 89.73 | 87.20 | 85.52 | 83.77 | 81.75 | +4.93 |
| 13 | 94.82 | 92.29 | 90.62 | 88.73 | 86.49 | +4.64 |
| 14 | 100.18 | 97.35 | 95.49 | 93.55 | 91.35 | +4.92 |
| 15 | 105.31 | 102.52 | 100.62 | 98.48 | 96.06 | +4.67 |

Smallest step between codes: 5.13 % at -40 C, 5.31 % at 0 C, 5.37 % at 27 C, 5.27 % at 55 C, 5.15 % at 85 C

### Model f0 at slow_cold (kHz) and its change from 27 C (%)

| Code | -40 C | 0 C | 27 C | 55 C | 85 C | Worst change (%) |
|---|---|---|---|---|---|---|
| 0 | 33.75 | 32.83 | 32.16 | 31.41 | 30.45 | -5.32 |
| 1 | 40.28 | 39.20 | 38.37 | 37.47 | 36.42 | -5.08 |
| 2 | 46.72 | 45.54 | 44.65 | 43.59 | 42.36 | -5.13 |
| 3 | 53.20 | 51.85 | 50.86 | 49.71 | 48.31 | -5.01 |
| 4 | 59.68 | 58.18 | 57.08 | 55.80 | 54.25 | -4.95 |
| 5 | 66.16 | 64.54 | 63.31 | 61.85 | 60.18 | -4.95 |
| 6 | 72.69 | 70.90 | 69.46 | 67.90 | 66.12 | -4.81 |
| 7 | 79.19 | 77.14 | 75.62 | 73.98 | 72.11 | +4.71 |
| 8 | 85.58 | 83.45 | 81.87 | 80.17 | 78.00 | -4.73 |
| 9 | 92.10 | 89.89 | 88.07 | 86.11 | 83.88 | -4.76 |
| 10 | 98.58 | 96.06 | 94.21 | 92.21 | 89.94 | +4.63 |
| 11 | 105.02 | 102.47 | 100.53 | 98.26 | 95.71 | -4.79 |
| 12 | 111.56 | 108.68 | 106.58 | 104.31 | 101.76 | +4.67 |
| 13 | 117.97 | 115.09 | 112.92 | 110.38 | 107.53 | -4.77 |
| 14 | 124.49 | 121.29 | 118.96 | 116.45 | 113.63 | +4.65 |
| 15 | 130.97 | 127.80 | 125.22 | 122.45 | 119.36 | -4.69 |

Smallest step between codes: 5.20 % at -40 C, 5.37 % at 0 C, 5.27 % at 27 C, 5.16 % at 55 C, 5.04 % at 85 C

### Model f0 at fast_hot (kHz) and its change from 27 C (%)

| Code | -40 C | 0 C | 27 C | 55 C | 85 C | Worst change (%) |
|---|---|---|---|---|---|---|
| 0 | 28.55 | 27.62 | 26.94 | 26.02 | 24.73 | -8.21 |
| 1 | 33.95 | 32.91 | 32.18 | 31.16 | 29.69 | -7.74 |
| 2 | 39.44 | 38.20 | 37.36 | 36.27 | 34.68 | -7.16 |
| 3 | 44.93 | 43.52 | 42.56 | 41.37 | 39.69 | -6.74 |
| 4 | 50.40 | 48.82 | 47.77 | 46.48 | 44.70 | -6.43 |
| 5 | 55.83 | 54.12 | 52.98 | 51.61 | 49.67 | -6.24 |
| 6 | 61.26 | 59.43 | 58.22 | 56.78 | 54.64 | -6.15 |
| 7 | 66.73 | 64.80 | 63.51 | 61.85 | 59.63 | -6.12 |
| 8 | 72.28 | 70.13 | 68.65 | 66.94 | 64.70 | -5.76 |
| 9 | 77.73 | 75.40 | 73.89 | 72.16 | 69.70 | -5.67 |
| 10 | 83.22 | 80.84 | 79.19 | 77.23 | 74.70 | -5.67 |
| 11 | 88.80 | 86.09 | 84.35 | 82.40 | 79.84 | -5.35 |
| 12 | 94.25 | 91.52 | 89.73 | 87.55 | 84.78 | -5.52 |
| 13 | 99.87 | 96.81 | 94.87 | 92.71 | 89.98 | +5.28 |
| 14 | 105.33 | 102.30 | 100.25 | 97.87 | 94.91 | -5.32 |
| 15 | 110.94 | 107.56 | 105.43 | 103.11 | 100.10 | +5.22 |

Smallest step between codes: 5.32 % at -40 C, 5.15 % at 0 C, 5.17 % at 27 C, 5.35 % at 55 C, 5.46 % at 85 C

### Largest magnitude error of the five model responses against the ideal biquad, f0/10 to 10 f0 (dB)

| Code | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0 | 0.05 | 0.08 | 0.04 |
| 1 | 0.07 | 0.12 | 0.06 |
| 2 | 0.10 | 0.16 | 0.08 |
| 3 | 0.12 | 0.16 | 0.11 |
| 4 | 0.14 | 0.19 | 0.14 |
| 5 | 0.16 | 0.24 | 0.17 |
| 6 | 0.17 | 0.26 | 0.19 |
| 7 | 0.18 | 0.27 | 0.21 |
| 8 | 0.22 | 0.28 | 0.23 |
| 9 | 0.22 | 0.33 | 0.25 |
| 10 | 0.23 | 0.33 | 0.28 |
| 11 | 0.26 | 0.38 | 0.29 |
| 12 | 0.26 | 0.37 | 0.31 |
| 13 | 0.30 | 0.42 | 0.33 |
| 14 | 0.29 | 0.42 | 0.35 |
| 15 | 0.32 | 0.46 | 0.37 |

### Low-pass THD at 0.3 uA and f0/5, model against the extracted core (dBc)

| Code | tt model | tt core | slow_cold model | slow_cold core | fast_hot model | fast_hot core |
|---|---|---|---|---|---|---|
| 0 | -40.1 | -40.1 | -41.9 | -41.9 | -35.4 | -35.4 |
| 1 | -43.5 |  | -45.1 |  | -39.2 |  |
| 2 | -46.2 |  | -47.7 |  | -42.2 |  |
| 3 | -48.5 |  | -49.9 |  | -44.6 |  |
| 4 | -50.4 |  | -51.8 |  | -46.7 |  |
| 5 | -52.2 | -52.0 | -53.5 | -53.3 | -48.6 | -48.4 |
| 6 | -53.8 |  | -55.0 |  | -50.2 |  |
| 7 | -55.3 |  | -56.4 |  | -51.8 |  |
| 8 | -56.5 |  | -57.6 |  | -53.1 |  |
| 9 | -57.8 |  | -58.8 |  | -54.4 |  |
| 10 | -58.9 | -58.4 | -59.9 | -59.3 | -55.6 | -55.2 |
| 11 | -60.0 |  | -60.9 |  | -56.8 |  |
| 12 | -61.0 |  | -61.8 |  | -58.0 |  |
| 13 | -62.1 |  | -62.7 |  | -59.1 |  |
| 14 | -63.1 |  | -63.6 |  | -60.2 |  |
| 15 | -64.0 | -63.1 | -64.4 | -63.4 | -61.3 | -60.5 |

### Model low-pass THD against peak input at f0/5 at tt (dBc)

| Code | 0.05 uA | 0.1 uA | 0.2 uA | 0.3 uA | 0.5 uA | 0.7 uA | 1 uA | 1.5 uA | 2 uA |
|---|---|---|---|---|---|---|---|---|---|
| 0 | -69.4 | -59.6 | -47.9 | -40.1 | -28.0 | -15.7 | -8.9 | -8.9 | -5.6 |
| 1 | -71.8 | -62.3 | -50.9 | -43.5 | -32.5 | -22.4 | -9.5 | -8.9 | -8.2 |
| 2 | -73.8 | -64.5 | -53.4 | -46.2 | -35.9 | -27.2 | -14.0 | -8.9 | -5.6 |
| 3 | -75.5 | -66.5 | -55.5 | -48.5 | -38.6 | -30.8 | -18.9 | -9.0 | -8.9 |
| 4 | -76.8 | -68.1 | -57.4 | -50.4 | -40.9 | -33.5 | -23.2 | -9.0 | -9.0 |
| 5 | -78.2 | -69.6 | -59.1 | -52.2 | -42.8 | -35.8 | -26.5 | -11.6 | -8.7 |
| 6 | -79.7 | -71.0 | -60.6 | -53.8 | -44.5 | -37.8 | -29.1 | -14.6 | -8.9 |
| 7 | -80.1 | -72.1 | -62.0 | -55.3 | -46.1 | -39.5 | -31.3 | -17.9 | -9.0 |
| 8 | -81.1 | -73.2 | -63.2 | -56.5 | -47.5 | -41.1 | -33.2 | -20.9 | -10.4 |
| 9 | -82.1 | -74.1 | -64.3 | -57.8 | -48.8 | -42.5 | -34.9 | -23.5 | -12.6 |
| 10 | -82.6 | -75.0 | -65.4 | -58.9 | -50.1 | -43.8 | -36.4 | -25.7 | -14.9 |
| 11 | -83.1 | -76.0 | -66.4 | -60.0 | -51.2 | -45.0 | -37.8 | -27.7 | -17.4 |
| 12 | -83.7 | -76.7 | -67.4 | -61.0 | -52.4 | -46.2 | -39.2 | -29.4 | -19.7 |
| 13 | -84.4 | -77.4 | -68.3 | -62.1 | -53.5 | -47.4 | -40.4 | -31.0 | -21.7 |
| 14 | -85.1 | -78.2 | -69.2 | -63.1 | -54.5 | -48.5 | -41.7 | -32.5 | -23.3 |
| 15 | -85.8 | -78.9 | -70.1 | -64.0 | -55.6 | -49.7 | -42.9 | -33.9 | -24.5 |

### Model low-pass THD against peak input at f0/5 at slow_cold (dBc)

| Code | 0.05 uA | 0.1 uA | 0.2 uA | 0.3 uA | 0.5 uA | 0.7 uA | 1 uA | 1.5 uA | 2 uA |
|---|---|---|---|---|---|---|---|---|---|
| 0 | -70.4 | -60.8 | -49.4 | -41.9 | -30.4 | -19.4 | -9.1 | -9.0 | -8.7 |
| 1 | -72.5 | -63.4 | -52.3 | -45.1 | -34.6 | -25.4 | -12.8 | -9.1 | -7.3 |
| 2 | -74.4 | -65.5 | -54.8 | -47.7 | -37.7 | -29.7 | -17.4 | -9.1 | -9.0 |
| 3 | -75.9 | -67.3 | -56.8 | -49.9 | -40.3 | -32.9 | -22.2 | -9.1 | -9.1 |
| 4 | -77.0 | -68.8 | -58.6 | -51.8 | -42.5 | -35.4 | -26.0 | -11.6 | -9.0 |
| 5 | -78.0 | -70.2 | -60.2 | -53.5 | -44.3 | -37.6 | -28.9 | -14.6 | -9.0 |
| 6 | -79.2 | -71.4 | -61.6 | -55.0 | -46.0 | -39.4 | -31.3 | -17.9 | -9.1 |
| 7 | -80.0 | -72.4 | -62.9 | -56.4 | -47.5 | -41.1 | -33.3 | -21.1 | -10.8 |
| 8 | -80.6 | -73.5 | -64.0 | -57.6 | -48.9 | -42.5 | -35.0 | -23.8 | -13.0 |
| 9 | -81.3 | -74.3 | -65.1 | -58.8 | -50.1 | -43.9 | -36.5 | -26.0 | -15.3 |
| 10 | -82.1 | -75.1 | -66.1 | -59.9 | -51.2 | -45.1 | -37.9 | -28.0 | -17.7 |
| 11 | -82.9 | -75.9 | -67.0 | -60.9 | -52.3 | -46.3 | -39.2 | -29.6 | -20.0 |
| 12 | -83.6 | -76.7 | -67.9 | -61.8 | -53.4 | -47.4 | -40.4 | -31.2 | -22.0 |
| 13 | -84.0 | -77.2 | -68.7 | -62.7 | -54.3 | -48.4 | -41.6 | -32.5 | -23.8 |
| 14 | -84.3 | -77.7 | -69.5 | -63.6 | -55.3 | -49.4 | -42.7 | -33.8 | -25.3 |
| 15 | -84.6 | -78.3 | -70.2 | -64.4 | -56.2 | -50.4 | -43.7 | -35.0 | -26.6 |

### Model low-pass THD against peak input at f0/5 at fast_hot (dBc)

| Code | 0.05 uA | 0.1 uA | 0.2 uA | 0.3 uA | 0.5 uA | 0.7 uA | 1 uA | 1.5 uA | 2 uA |
|---|---|---|---|---|---|---|---|---|---|
| 0 | -65.9 | -55.7 | -43.6 | -35.4 | -21.0 | -9.3 | -9.0 | -8.5 | -6.5 |
| 1 | -68.6 | -58.7 | -46.9 | -39.2 | -27.0 | -15.1 | -9.0 | -8.3 | -7.4 |
| 2 | -70.9 | -61.1 | -49.6 | -42.2 | -31.1 | -20.9 | -9.0 | -9.0 | -6.7 |
| 3 | -72.7 | -63.2 | -51.9 | -44.6 | -34.3 | -25.4 | -12.7 | -9.0 | 0.0 |
| 4 | -74.3 | -65.0 | -53.9 | -46.7 | -36.8 | -28.8 | -16.8 | -9.0 | -8.4 |
| 5 | -75.8 | -66.6 | -55.6 | -48.6 | -38.9 | -31.4 | -20.8 | -9.0 | -8.0 |
| 6 | -77.9 | -68.1 | -57.2 | -50.2 | -40.8 | -33.7 | -24.0 | -10.0 | -7.6 |
| 7 | -78.2 | -69.3 | -58.8 | -51.8 | -42.4 | -35.6 | -26.7 | -12.6 | -9.0 |
| 8 | -79.1 | -70.5 | -60.0 | -53.1 | -44.0 | -37.3 | -29.0 | -15.4 | -8.2 |
| 9 | -79.9 | -71.6 | -61.2 | -54.4 | -45.3 | -38.9 | -30.9 | -18.2 | -9.1 |
| 10 | -80.8 | -72.6 | -62.4 | -55.6 | -46.7 | -40.3 | -32.7 | -20.9 | -10.8 |
| 11 | -81.8 | -73.6 | -63.4 | -56.8 | -47.9 | -41.7 | -34.3 | -23.2 | -12.7 |
| 12 | -82.5 | -74.4 | -64.5 | -58.0 | -49.2 | -43.0 | -35.8 | -25.3 | -14.1 |
| 13 | -82.9 | -75.4 | -65.6 | -59.1 | -50.4 | -44.3 | -37.2 | -27.1 | -14.8 |
| 14 | -83.5 | -76.2 | -66.6 | -60.2 | -51.6 | -45.6 | -38.6 | -28.7 | -14.9 |
| 15 | -84.1 | -76.9 | -67.7 | -61.3 | -52.8 | -46.9 | -40.1 | -30.2 | -14.8 |

## Tests

`make model-test` compiles both tops and the testbench with `iverilog -g2012 -Wall`, fails on any compiler output, and runs model/tb_nb_biquad.sv with its known answers: f0 within 0.5% and Q within 1% for parameters of 100 kHz and Q = 1, a low-pass DC gain of 0 dB, an all-pass magnitude of 1 with 180 degrees at f0, half the f0 for twice the capacitance, Gm2 and Gm3 exchanged moving Q by 2 and not f0, a series R of tau/C cancelling a lag, and THD at and far below the tail limit. The testbench also holds PD high for 200 steps in the middle of a step response, where every output must read exactly zero from the moment PD rises and every state must stay exactly as it was, and after PD falls the outputs must repeat those of the same run without PD to 1e-9 of their largest value. It checks that a trim table doubling both Gm doubles f0, that gm ratios of 1.21 and 0.75 move f0 by the same ratio within 0.2% and leave Q within 0.5%, that a path of Gm3 reaches 0.6 times its tail for an IB ratio of 0.6, and that Gm1 does not move. It then feeds the measuring top a missing file, tests/cases/model_garbled.params and tests/cases/model_short.params, eleven defective files that the testbench writes (six of them with a trim table that is absent, short of a code, garbled, repeated, off 1 at the default code or with a code of 16) and five bad command lines, each of which must exit non-zero with its reason, and runs f0 at a tabled trim code of ratio 1.21. tests/model_bench_tests.py checks the bench's own arithmetic (series branch, lag, node capacitance, centre estimate, the error in both orders, the trim ratios for a known table, a factor of 2 and another default code) and its refusal of missing and garbled simulation output, of a trim run short of a figure, with its two drain currents swapped or without current, and of a garbled default trim.
