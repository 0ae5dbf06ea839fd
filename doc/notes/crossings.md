# Crossings outside the locked corners

The locked corners visit tt, slow_cold (ss, 1.6 V, -40 C, low resistance and capacitance) and fast_hot (ff, 2.0 V, 85 C, high resistance, low capacitance). The specification's ranges also allow the crossings below, which were run once outside CI with each block's shortest benches. `make crossings` copies the locked limits under build/crossings/ with the corners of tests/cases/crossing_corners.toml added, and runs

    signoff sim build/crossings/biquad.toml ac tran startup --corner CROSSINGS --samples 0 --out build/crossings/nominal
    signoff sim build/crossings/biquad.toml dcgain --corner CROSSINGS --samples 40 --out build/crossings/mismatch

on the drawn core (the extracted netlist of nb_core, with nb_bias and nb_decode as schematics). Rows with a temperature of their own (lp_thd_ss_hot and bp_q_ss_hot) also ran each crossing at 85 C.

| Crossing | Process | VDD (V) | Temperature (C) | Resistance, capacitance |
|---|---|---|---|---|
| ss_cold_high | ss | 1.6 | -40 | high, high |
| ff_hot_low_supply | ff | 1.6 | 85 | high, high |
| ff_cold | ff | 2.0 | -40 | high, low |
| ss_passives_high | ss | 1.8 | 27 | high, high |
| ff_passives_low | ff | 1.8 | 27 | low, low |

## Results

| Crossing | f0 (kHz) | bp_q | ac worst error (dB) | lp_thd (dBc) | tran worst error (dB) | startup (us) | LP DC gain at code 0, 40 samples (dB) |
|---|---|---|---|---|---|---|---|
| ss_cold_high | 80.8 | 1.018 | 0.44 | -56.5 | 0.29 | 11.2 | -0.23 to 0.19 |
| ff_hot_low_supply | 77.2 | 1.021 | 0.39 | -59.3 | 0.29 | 11.6 | -0.21 to 0.13 |
| ff_cold | 111.5 | 1.032 | 0.60 | -56.6 | 0.46 | 8.3 | -0.21 to 0.19 |
| ss_passives_high | 79.0 | 1.017 | 0.44 | -61.2 | 0.25 | 11.0 | -0.20 to 0.15 |
| ff_passives_low | 132.6 | 1.033 | 0.58 | -65.4 | 0.43 | 10.1 | -0.17 to 0.13 |

At 85 C the same crossings gave bp_q up to 1.038 (ff_passives_low), ac worst errors up to 0.64 dB, lp_thd of -59.3 dBc at worst (ff_hot_low_supply) and tran worst errors up to 0.46 dB. The phase errors stayed under 6.7 degrees in ac and 1.8 degrees in tran. Every row of biquad.limits.toml and of the project's own that these benches print was met at every crossing, with the lowest THD margin at ss with high resistance and -40 C, where the constant-gm current is lowest against the tone. No block stopped working and nothing needed mending, so no crossing became a row.

The same crossings were first run on the schematic with estimated wire loads, before the core was drawn, with 40 samples in every bench. They met the same rows, with a worst nominal THD of -56.6 dBc at ss_cold_high and a worst mismatch sample of -44.6 dBc at ff_cold.

## Process trim

The trim bench ran once at three crossings, on a copy of the limits under build/crossings/ built as `make crossings` builds it, with `signoff sim build/crossings/biquad.toml trim --corner ss_passives_high,ff_passives_low,ff_hot_low_supply -j 1 --out build/crossings/trim`. The bench picks at the crossing's own temperature (27 C or 85 C). A code inside 100 kHz ±5% exists at each of them.

| Crossing | f0 untrimmed, TRIM 9 (kHz) | f0 at TRIM 0 to TRIM 15 (kHz) | Chosen code | f0 at the chosen code (kHz) | Residual (%) | Steps (%) |
|---|---|---|---|---|---|---|
| ss_passives_high | 78.90 | 58.83 to 103.49 | 14 | 98.36 | 1.64 | 2.83 to 5.21 |
| ff_passives_low | 132.34 | 98.63 to 173.94 | 0 | 98.63 | 1.37 | 2.83 to 5.27 |
| ff_hot_low_supply | 77.20 | 57.16 to 101.05 | 15 | 101.05 | 1.05 | 2.90 to 4.92 |

Both ends of the trim are in use. ff_passives_low takes TRIM 0, and a part of it whose f0 lies more than 6.5% above the nominal would stay above 105 kHz. ff_hot_low_supply takes TRIM 15, and one more than 6.0% below the nominal would stay under 95 kHz. ff_hot_low_supply picks at 85 C. At fast_hot, TRIM 15 reads 4.9% higher at 27 C than at 85 C (139.48 kHz against 133.00 kHz in the drift run of doc/notes/trim.md), so a part calibrated at 27 C, as the datasheet asks, has more room at the top of the trim than this figure shows. This was not run at the crossing itself. ff_passives_low is at 27 C already.
