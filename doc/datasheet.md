# nerve-biquad datasheet

nerve-biquad is a current-mode OTA-C biquad for SKY130 (sky130A). One input current gives five simultaneous output currents, low-pass (ILP), high-pass (IHP), band-pass (IBP), band-stop (IBS) and all-pass (IAP), with Q of 1 and unit pass-band gain. A static 4-bit code sets the centre frequency from 25 kHz to 100 kHz in 16 linear steps. A constant-gm bias on one res_high_po resistor holds the centre frequency within ±15% of its 27 C value from -40 C to 85 C without trim. The block is meant for the bioimpedance channel of a wearable patch, where the five outputs serve demodulation and rejection at once.

A power-down pin, PD, turns the bias and every transconductor off and ties the input to VCM, for a channel that is duty-cycled. A 4-bit process trim, TRIM0 to TRIM3, sets the bias resistor once for each part at 27 C, so that f0 at code 15 comes back to 100 kHz at any process corner.

Four transconductors set the response. Gm0 is an active resistor at the input node V0, Gm1 is the summer, and Gm2 with C2 and Gm3 with C3 are the two integrators. Gm2 and Gm3 each have 20 pair units. Five are always on and the code switches groups of 1, 2, 4 and 8, so f0 is (5 + code)/20 of its code-15 value. The core, the bias and the code decode are drawn in Magic and joined into one macro, and every figure below marked "extracted" simulates the netlists that Magic extracted from them. Figures from runs made before the bias and the decode were drawn say "extracted core" and name their run.

```
           Gm2 and Gm3 inverted copies
        +<---------------------------------------------+
        |                                              |
 IIN -->+ V0 --[Gm1]--> V1 --[Gm2]--> V2 --[Gm3]-------+
        |         |     |      |      |      |
      [Gm0]       |    C2      |     C3      |
     to V0        v            v             v
            IHP IBS IAP     IBP IAP     ILP IBS IAP

 nb_bias (constant-gm, res_high_po) -> IB -> unit tails of every transconductor
 nb_decode (CODE0..CODE3) -> unit steering in Gm2 and Gm3
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.6 V to 2.0 V |
| VCM | input | 0.9 V common-mode reference from the system |
| IIN | input | signal current into node V0, whose DC level is VCM |
| ILP, IHP | output | low-pass and high-pass currents, inverted |
| IBP, IBS, IAP | output | band-pass, band-stop and all-pass currents |
| CODE0 to CODE3 | input | static frequency code at CMOS levels, CODE3 the most significant bit |
| PD | input | power-down at CMOS levels, high for power-down |
| TRIM0 to TRIM3 | input | static process trim code at CMOS levels, TRIM3 the most significant bit, default 9 |

In power-down the input current returns into VCM through the input clamp, so a source that keeps driving IIN needs no switch of its own. Each output delivers its current into a load held near VCM. The figures below use 10 kOhm of res_high_po to VCM on every output, read through a 0 V source in series with the load. The input is driven from a current source with 10 MOhm in parallel.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.6 | 1.8 | 2.0 | V |
| Temperature | -40 | 27 | 85 | C |
| VCM | | 0.9 | | V |
| Code | 0 | | 15 | |
| Output load to VCM | | 10 | | kOhm |

The three simulated corners are tt (tt, 1.8 V, 27 C), slow_cold (ss, 1.6 V, -40 C, low resistance and low capacitance) and fast_hot (ff, 2.0 V, 85 C, high resistance, low capacitance). In the tables below typical is the tt value, and minimum and maximum are taken over the three corners.

The tables and plots of `make datasheet-data` come from its run on commit 1406c86, with the core, the bias and the decode drawn and extracted, and `make datasheet-plots` drew the plots from that data. The linearity tables come from `make linearity` on commit 279f3d8, on the extracted core with the mirror degeneration of l=150 and the schematic bias and decode, and were not rerun for the drawn bias and decode or l=132, whose offset sigma is 3% to 5% higher (doc/notes/offset-code0.md). The figures of other runs name them where they stand.

## Centre frequency against code

f0 is the geometric mean of the band-pass -3 dB edges, on the extracted blocks, from `make datasheet-data` (`signoff sim build/datasheet/biquad.toml codes --corner tt,slow_cold,fast_hot`). The specification sets the span and monotonicity at tt only. At slow_cold the constant-gm current is highest and the MIM capacitance lowest, so f0 sits about 30% above tt at every code.

| Code | tt (kHz) | slow_cold (kHz) | fast_hot (kHz) |
|---|---|---|---|
| 0 | 26.04 | 34.02 | 24.72 |
| 1 | 31.03 | 40.51 | 29.69 |
| 2 | 36.02 | 47.00 | 34.67 |
| 3 | 41.01 | 53.49 | 39.65 |
| 4 | 46.00 | 59.98 | 44.64 |
| 5 | 50.99 | 66.47 | 49.64 |
| 6 | 55.97 | 72.95 | 54.65 |
| 7 | 60.96 | 79.44 | 59.66 |
| 8 | 65.95 | 85.93 | 64.69 |
| 9 | 70.94 | 92.42 | 69.71 |
| 10 | 75.92 | 98.90 | 74.75 |
| 11 | 80.91 | 105.39 | 79.80 |
| 12 | 85.90 | 111.88 | 84.85 |
| 13 | 90.89 | 118.37 | 89.91 |
| 14 | 95.89 | 124.86 | 94.99 |
| 15 | 100.89 | 131.35 | 100.07 |

The plots of this datasheet are drawn by doc/plots.py (`make datasheet-plots`) from the data of `make datasheet-data`.

![f0 against code](plots/f0_code.png)

## Process trim

TRIM0 to TRIM3 set the bias resistor once for each part, at test or by the system's own calibration, so that f0 at code 15 comes back to 100 kHz at any process corner. The calibration temperature is 27 C. The part is set at code 15 to the TRIM code whose band-pass f0 is nearest 100 kHz, and the code does not follow temperature afterwards. A higher TRIM removes segments from the resistor and raises f0. The default code is 9, the code nearest 100 kHz at tt.

f0 at code 15 against TRIM at tt comes from the extracted blocks, from the trim step of `make datasheet-data` (`signoff sim build/datasheet/biquad.toml -j 8 trim --corner tt,slow_cold,fast_hot --out build/datasheet/trim`), with its plot drawn by doc/plots.py from that data. One run steps all 16 codes, so mismatch would stay that of one part.

| TRIM | f0 at code 15, tt (kHz) | Step from the code below (%) |
|---|---|---|
| 0 | 75.23 |  |
| 1 | 77.36 | 2.82 |
| 2 | 79.64 | 2.95 |
| 3 | 82.04 | 3.02 |
| 4 | 84.66 | 3.19 |
| 5 | 87.42 | 3.26 |
| 6 | 90.41 | 3.42 |
| 7 | 93.60 | 3.53 |
| 8 | 97.14 | 3.78 |
| 9 | 100.89 | 3.86 |
| 10 | 105.00 | 4.08 |
| 11 | 109.46 | 4.25 |
| 12 | 114.45 | 4.56 |
| 13 | 119.87 | 4.74 |
| 14 | 125.95 | 5.07 |
| 15 | 132.67 | 5.33 |

![f0 against TRIM](plots/f0_trim.png)

The same run picks the code nearest 100 kHz at each corner's own temperature.

| Corner | Chosen TRIM | f0 at code 15 (kHz) | Residual (%) |
|---|---|---|---|
| tt (1.8 V, 27 C) | 9 | 100.89 | 0.89 |
| slow_cold (ss, 1.6 V, -40 C, low R and C) | 1 | 99.89 | 0.11 |
| fast_hot (ff, 2.0 V, 85 C, high R, low C) | 9 | 100.07 | 0.07 |

A step moves f0 by 2.8% to 5.5% at the three corners, so the residual after trimming is at most about 2.7%. With 40 mismatch samples at slow_cold and at fast_hot, every sample found a code within 100 kHz ±5%, with a residual of at most 1.95% (`make trim-mismatch` with the mirror degeneration of l=150, not repeated with l=132, doc/notes/trim.md). The drift of f0 from -40 C to 85 C stays within 15% at TRIM 0 and TRIM 15 at every corner, 11.06% at worst at ss, 1.6 V with low resistance and TRIM 15, where the lowest resistor gives 2.7 uA of bias current. A part at that corner trims to a low code and never uses TRIM 15 (bp_f0_drift_trim, doc/notes/trim.md).

The worst function error of every TRIM code comes from the ac bench on the extracted blocks at code 15, the five outputs against the ideal biquad at the measured f0 and Q, at tt and at the headroom corner of lp_thd_ss_hot (ss, 1.6 V, 85 C, low resistance and low capacitance). The run is `make trim-headroom` on commit 833fbca (`signoff sim signoff/biquad.toml ac --corner tt --at trim=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 -j 3` and `signoff sim signoff/biquad.toml ac --corner slow_cold --at temp=85 --at trim=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 -j 3`, run folders build/trim_headroom/tt and build/trim_headroom/slow_cold_85).

| TRIM | f0 at code 15, tt (kHz) | Worst function error, tt (dB) | f0 at code 15, ss, 1.6 V, 85 C, low R and C (kHz) | Worst function error there (dB) |
|---|---|---|---|---|
| 0 | 75.23 | 0.47 | 89.92 | 0.61 |
| 1 | 77.36 | 0.47 | 92.39 | 0.60 |
| 2 | 79.64 | 0.46 | 95.06 | 0.59 |
| 3 | 82.04 | 0.45 | 97.86 | 0.58 |
| 4 | 84.66 | 0.43 | 100.93 | 0.57 |
| 5 | 87.42 | 0.43 | 104.12 | 0.55 |
| 6 | 90.41 | 0.43 | 107.59 | 0.54 |
| 7 | 93.60 | 0.43 | 111.27 | 0.52 |
| 8 | 97.14 | 0.45 | 115.40 | 0.51 |
| 9 | 100.89 | 0.48 | 119.67 | 0.57 |
| 10 | 105.00 | 0.51 | 124.31 | 0.66 |
| 11 | 109.46 | 0.55 | 129.18 | 0.80 |
| 12 | 114.45 | 0.59 | 134.41 | 1.02 |
| 13 | 119.87 | 0.65 | 139.44 | 1.39 |
| 14 | 125.95 | 0.71 | 143.74 | 2.04 |
| 15 | 132.67 | 0.79 | 144.63 | 3.40 |

A TRIM code loses headroom at a corner where its worst function error exceeds the 1 dB that function_typical allows at tt. By that criterion TRIM 12 to TRIM 15 lose headroom at ss, 1.6 V, 85 C with low resistance, and every code keeps its headroom at tt, with 0.79 dB at worst. Each miss lies in the low-pass output at 10 f0. There f0 also falls behind the code, with steps of 3.7%, 3.1% and 0.6% into TRIM 13, 14 and 15 against about 4% below them, and at TRIM 15 Q falls to 0.997. A part at that corner trims to TRIM 2 at 27 C and 1.8 V (the table below, whose ss part with low R and C gives the same 95.06 kHz at 1.6 V and 85 C), so the calibration never takes it to TRIM 12 or above. TRIM 12 to 15 must not be set by hand on such a part, for instance to raise f0 above its trimmed value (doc/notes/trim-headroom.md).

A trimmed part keeps its code over temperature and supply. The band that it stays in comes from four parts at the passive extremes of ss and ff, each trimmed by the trim bench at 27 C and 1.8 V to the code whose f0 at code 15 is nearest 100 kHz, and then run with that code held at -40 C, 27 C and 85 C and at 1.6 V, 1.8 V and 2.0 V. The run is `make trimmed-band` on commit 833fbca, on the extracted blocks. It joins tests/cases/passive_corners.toml to a copy of the locked corners in build/trimmed_band, runs `signoff sim build/trimmed_band/biquad.toml trim --corner ss_passives_high,ss_passives_low,ff_passives_high,ff_passives_low -j 3` and then the ac bench at each part's code with `--at temp=-40,27,85 --at vdd=1.6,1.8,2.0` (run folders build/trimmed_band/trim and build/trimmed_band/held_CORNER).

| Part | TRIM | VDD (V) | f0 at -40 C (kHz) | f0 at 27 C (kHz) | f0 at 85 C (kHz) |
|---|---|---|---|---|---|
| ss, high R and C | 14 | 1.6 | 101.43 | 97.05 | 92.66 |
| ss, high R and C | 14 | 1.8 | 103.47 | 98.65 | 94.22 |
| ss, high R and C | 14 | 2.0 | 105.31 | 100.01 | 95.33 |
| ss, low R and C | 2 | 1.6 | 102.93 | 98.97 | 95.06 |
| ss, low R and C | 2 | 1.8 | 104.99 | 100.51 | 96.32 |
| ss, low R and C | 2 | 2.0 | 106.93 | 101.94 | 97.46 |
| ff, high R and C | 13 | 1.6 | 100.70 | 96.25 | 91.56 |
| ff, high R and C | 13 | 1.8 | 102.79 | 97.84 | 92.94 |
| ff, high R and C | 13 | 2.0 | 104.74 | 99.28 | 94.11 |
| ff, low R and C | 1 | 1.6 | 104.31 | 99.74 | 94.11 |
| ff, low R and C | 1 | 1.8 | 106.49 | 101.35 | 95.42 |
| ff, low R and C | 1 | 2.0 | 108.55 | 102.87 | 96.64 |

Every trimmed part stays within 91.56 kHz to 108.55 kHz, -8.4% to +8.6% of 100 kHz, over -40 C to 85 C and 1.6 V to 2.0 V. The parts span -7.3% to +5.3% (ss, high R and C), -4.9% to +6.9% (ss, low R and C), -8.4% to +4.7% (ff, high R and C) and -5.9% to +8.6% (ff, low R and C). The residual after trimming is 0.51% to 2.16%. Against 27 C and 1.8 V, the temperature moves f0 by +4.5% to +5.1% at -40 C and by -4.2% to -5.9% at 85 C, and 0.2 V of supply moves it by about 1.5%. The worst function error of these 36 runs is 0.73 dB and Q lies from 1.010 to 1.042. The parts with high passives take TRIM 13 and TRIM 14. Their high resistance keeps the bias current low, so at 1.6 V and 85 C they keep 0.67 dB or less at the codes where a slow part with low resistance loses its headroom.

## Responses and temperature

The five responses at code 0 and code 15 come from the extracted blocks at tt (`signoff sim build/datasheet/biquad.toml responses --corner tt`). The magnitudes are against IIN. ILP and IHP are inverted, so their phase starts at 180 degrees.

![five responses](plots/responses.png)

f0 at code 15 against temperature comes from the extracted blocks at tt, once with the constant-gm bias of nb_bias and once from a fixed bench current into IB equal to the bias output at 27 C (`signoff sim build/datasheet/biquad.toml temperature temperature_fixed --corner tt`). The constant-gm bias moves f0 by +4.8% to -4.6% over -40 C to 85 C, against +16.2% to -9.8% from the fixed current.

![f0 against temperature](plots/drift.png)

## Electrical characteristics

Code 15 unless stated. "Extracted" marks a figure from the extracted core, bias and decode together, and "extracted core" one from the extracted core with the schematic bias and decode. The runs are `make datasheet-data` on commit 1406c86 (its commands are in doc/datasheet.mk, with `-j 8`), which took 12 min 35 s on 8 cores, except where a row names another.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| f0 drift, -40 C to 85 C against 27 C | 4.69 | 4.79 | 5.46 | % | extracted, drift bench |
| Band-pass Q | 1.022 | 1.022 | 1.035 |  | extracted, ac bench |
| Low-pass gain at f0/10, error against the ideal biquad | -0.014 | -0.013 | -0.012 | dB | extracted, ac bench |
| High-pass gain at 10 f0, error against the ideal biquad | 0.247 | 0.247 | 0.314 | dB | extracted, ac bench |
| Band-pass gain at f0 | 0.297 | 0.297 | 0.429 | dB | extracted, ac bench |
| Band-stop gain at f0/10, error against the ideal biquad | -0.018 | -0.017 | -0.017 | dB | extracted, ac bench |
| All-pass gain at f0 | 0.363 | 0.363 | 0.593 | dB | extracted, ac bench |
| Worst magnitude error of the five outputs at f0/10, f0/2, f0, 2 f0 and 10 f0, band-stop at f0 left out | 0.475 | 0.475 | 0.593 | dB | extracted, ac bench |
| Worst phase error of the five outputs at f0/2, f0 and 2 f0, band-stop at f0 left out | 4.35 | 4.35 | 6.07 | deg | extracted, ac bench |
| Low-pass DC gain at code 0, 200 mismatch samples | -0.30 | | 0.16 | dB | extracted core, dcgain bench |
| Low-pass THD, 0.3 uA peak at f0/5 | -63.36 | -63.09 | -60.69 | dBc | extracted, tran bench |
| Supply power | 73.3 | 77.6 | 78.2 | uW | extracted, power bench |
| Bias current IB | 0.880 | 0.993 | 1.083 | uA | extracted, startup bench |
| Bias start-up after a 10 us supply ramp, with VCM at 0.9 V from the start of the ramp | 8.97 | 9.66 | 10.70 | us | extracted, startup bench |
| Gm0 loop phase margin | 53.48 | 55.93 | 57.21 | deg | extracted, loop bench |
| Low-pass output noise, 1 kHz to 1 MHz | 2.16 | 2.52 | 2.96 | nA rms | extracted, noise bench, estimate |
| Low-pass output noise density at 10 kHz | 5.32 | 5.92 | 6.48 | pA/sqrt(Hz) | extracted, noise bench, estimate |
| Low-pass output noise density at 100 kHz | 3.55 | 4.16 | 4.92 | pA/sqrt(Hz) | extracted, noise bench, estimate |

Beside its notch the band-stop output departs further from the ideal biquad than the table's figure.

The low-pass DC gain is the spread of 200 mismatch samples at each corner, each sample within -1 dB to 1 dB: -0.27 dB to +0.15 dB at tt, -0.30 dB to +0.16 dB at slow_cold and -0.27 dB to +0.15 dB at fast_hot, on the extracted core with the schematic bias and decode (`make dcgain-corners` and the dcgain bench with 200 samples at tt, with the mirror degeneration of l=132, doc/notes/offset-code0.md). The 40-sample runs of `make datasheet-data` give a mean of -0.07 dB at tt and mean ±3 sigma from -0.31 dB to +0.16 dB.

The noise figures are estimates from .noise and gate nothing. ngspice has no noise in transient, and the noise bench reads the low-pass output as voltage over the nominal 10 kOhm load, so each figure includes that load's own thermal noise of 1.29 pA/sqrt(Hz) at 27 C (the ideal-filter case noise_ideal of the measurement tests). Without it, the filter's own integrated noise at tt is about 2.2 nA rms.

## Power-down

With PD high every tail, mirror and the bias are off, and a clamp ties IIN to VCM. On release the bias starts as it does after a supply ramp, and the integrators recover from whatever charge they kept. The figures come from the extracted blocks (`signoff run signoff/biquad.toml -j 6` on commit 1406c86, benches standby and wake, doc/notes/power-down.md). The standby current is read from a transient with PD high from before the end of the supply ramp, once with the 0.3 uA tone driving IIN and once without, and the two agree to four digits. The wake time runs from PD falling until the band-pass amplitude at code 0, with a tone at f0, stays within 1 dB of its steady value. In the held case PD falls at 100 us, 90 us after the end of the 10 us supply ramp. The held wake time depends on how long PD was held, so its figures hold for that release time only.

| Parameter | tt | slow_cold | fast_hot | Limit | Unit |
|---|---|---|---|---|---|
| Supply current in power-down | 0.0046 | 0.0034 | 0.101 | 1 | uA |
| V0 in power-down, 0.3 uA tone on IIN | 0.899 to 0.901 | 0.893 to 0.907 | 0.899 to 0.901 | 0.85 to 0.95 | V |
| Largest output current in power-down (IAP) | 0.42 | 0.38 | 1.71 | 1 (budget) | nA |
| Wake after a power-down held through the supply ramp | 115.2 | 44.1 | 101.1 | 200 | us |
| Wake after a 5 us power-down pulse | 38.4 | 36.7 | 40.5 | 200 | us |

IBS (1.10 nA) and IAP (1.71 nA) exceed their 1 nA budget at fast_hot. The other outputs stay under 0.5 nA at every corner.

## Supply rejection

The figures are the output current for 1 V of sinusoidal ripple on VDD, with no input, at code 15 on the extracted blocks (`make supply`, which runs `signoff sim signoff/biquad.toml supply --corner tt,slow_cold,fast_hot`, on commit cb5c54f). The low-pass output is read at 1 kHz, the band-pass output at its own f0 and the high-pass output at 1 MHz.

| Output and frequency | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| ILP at 1 kHz | 0.0011 | 0.0019 | 0.0005 | uA/V |
| IBP at f0 | 0.018 | 0.026 | 0.018 | uA/V |
| IHP at 1 MHz | 0.207 | 0.215 | 0.204 | uA/V |

10 mV of ripple at 1 MHz gives about 2 nA on IHP, 1% of a 0.3 uA signal.

## Linearity against code

Gm2 and Gm3 each carry 5 + code unit tails at a fixed overdrive, so the input range scales with the code. A 0.3 uA tone uses about an eighth of Gm3's tail at code 15 and about half of it at code 0. The specification sets THD at code 15 only, and the figures at lower codes are for information. These come from the extracted core in `make linearity`, with the low-pass THD at f0/5 over harmonics 2 to 10 (doc/notes/linearity.md).

| Code | THD at 0.3 uA, tt (dBc) | slow_cold (dBc) | fast_hot (dBc) | Input for -40 dBc, tt (nA) | slow_cold (nA) | fast_hot (nA) |
|---|---|---|---|---|---|---|
| 0 | -40.1 | -41.9 | -35.4 | 302 | 328 | 239 |
| 5 | -52.0 | -53.3 | -48.4 | 571 | 618 | 468 |
| 10 | -58.4 | -59.3 | -55.2 | 839 | 893 | 699 |
| 15 | -63.1 | -63.4 | -60.5 | 1137 | 1182 | 981 |

Gm3 must also cancel the DC current left at V0 by the output mirrors' offsets, whose sigma is 110 nA at tt, 134 nA at slow_cold and 93.6 nA at fast_hot at every code. The usable peak input at a code is Gm3's tail less 3 sigma of that current. Above it, a part at 3 sigma steers Gm3 fully at the tone's peak and the low-pass output is lost.

| Code | Usable input, tt (nA) | slow_cold (nA) | fast_hot (nA) |
|---|---|---|---|
| 0 | 292 | 279 | 270 |
| 5 | 914 | 960 | 820 |
| 10 | 1537 | 1640 | 1371 |
| 15 | 2159 | 2321 | 1921 |

With 3 sigma of DC current forced into V0 in either direction and a tone of the usable input at code 0, the low-pass output held at every corner, with THD from -14 dBc to -21 dBc. At code 0 the 0.3 uA tone lies at the usable input, so a system that needs -40 dBc at code 0 must keep its input under about 240 nA, and under the usable input for parts far from the mean.

A trim that lowers f0 lowers every current, and with it Gm3's tail and, more slowly, the sigma of the DC current at V0. The usable input at code 0 therefore depends on the trim code that the part takes. Gm3's tail comes from `signoff sim build/code0/linearity/biquad.toml linearity --corner tt,slow_cold,fast_hot --at code=0 --at steps=0 --at trim=0,1,9,15 -j 2 --out build/code0/linearity/tails` (signoff/biquad.toml with the linearity bench added, as `make linearity` writes it, here in build/code0/linearity, on the extracted core), and the sigma from 200 samples of the offset bench on the OTA schematics at the same corner and trim (`make offset`, and `signoff sim signoff/biquad.toml offset --corner tt --samples 200 --at trim=0,15 -j 2 --out build/code0/offset_tt_trims` for both ends at tt). The trimmed code, the one whose f0 at code 15 lies nearest 100 kHz, is 9 at tt and fast_hot and 1 at slow_cold (doc/notes/offset-code0.md).

| TRIM | Corner | Part | Gm3's tail at code 0 (nA) | sigma (nA) | Usable input at code 0 (nA) |
|---|---|---|---|---|---|
| 0 | tt | lowest current of the trim | 377.5 | 84.4 | 124 |
| 1 | slow_cold | trimmed | 423.5 | 103 | 114 |
| 9 | tt | default, trimmed | 620.5 | 103 | 311 |
| 9 | slow_cold | default, untrimmed | 676.6 | 124 | 305 |
| 9 | fast_hot | default, trimmed | 550.3 | 88.6 | 284 |
| 15 | tt | highest current of the trim | 1041.9 | 125 | 667 |

These sigmas, taken after the bias gained its trim chain, lie 6% to 8% below the 110, 134 and 93.6 nA given above. With 3 sigma of DC current forced into V0 in either direction and a tone of the usable input at code 0, the low-pass output held at TRIM 1 at slow_cold and at TRIM 0 at tt, with its gain at the tone within 0.36 dB of the ideal biquad and its DC output within 5 nA of the forced current (`signoff sim build/code0/linearity/biquad.toml linearity --corner CORNER --at code=0 --at steps=0 --at trim=N --at amplitude=USABLE --at forced=3SIGMA,-3SIGMA -j 2`, runs build/code0/linearity/forced_slow_cold_trim1 and build/code0/linearity/forced_tt_trim0). A part trimmed to a low code, as the slow_cold part is, keeps little more than a third of the usable input at code 0 of an untrimmed part, so a system that needs more at code 0 uses a higher code.

## Real-number model

model/nb_biquad.sv is a real-number SystemVerilog model of all five outputs. It integrates the state equations of the signal flow above, with each transconductor output as a table of its large-signal transfer, tail limit included, behind a first-order lag for its excess phase, and each integrator capacitor with its series resistor. The model bench takes every parameter from block simulations of the transconductors and from the extracted core's node admittances at the same corner (doc/notes/model.md). It is held to the extracted band-pass f0 within 3%.

| Corner | Model f0 (kHz) | Extracted f0 (kHz) | Error (%) | Model Q | Extracted Q |
|---|---|---|---|---|---|
| tt | 100.61 | 100.89 | 0.28 | 1.011 | 1.022 |
| slow_cold | 130.86 | 131.35 | 0.37 | 1.019 | 1.031 |
| fast_hot | 99.55 | 100.07 | 0.52 | 1.019 | 1.035 |

The model bench printed every figure of this table in `signoff run signoff/biquad.toml -j 6` on commit 1406c86, against the extracted blocks at the default trim, and `signoff sim signoff/biquad.toml model --corner tt,slow_cold,fast_hot` runs it alone. The model's records over code, temperature and amplitude are in doc/notes/model.md, from `make model-records` in a clone of commit 73cd1b5. On the model, the f0 drift from -40 C to 85 C grows from 4.7% at code 15 to 5.6% at code 0 at tt, and to 8.2% at code 0 at fast_hot. Its low-pass THD at 0.3 uA agrees with the extracted core within 0.1 dB at code 0 and reads about 1 dB lower at code 15.

The model has the pins PD and TRIM0 to TRIM3 of nb_top. With PD high every output carries zero current and every state holds, and the model goes on from those states when PD falls. TRIM scales Gm2 and Gm3 by the ratios of IB and of a pair device's gm that a simulation of nb_bias gives at the corner against the default trim. At code 15 and tt the model read 74.4 kHz at TRIM 0 and 133.7 kHz at TRIM 15, against 75.2 kHz and 132.2 kHz for the extracted core, 1.1% off at either end of the trim, in runs with the mirror degeneration of l=150 (named in doc/notes/model.md). The extracted blocks with l=132 give 75.23 kHz and 132.67 kHz (`make datasheet-data` on commit 1406c86), and the model was not run again at the ends of the trim.

## Input pin

IIN is the node V0 itself, where Gm0 closes its active-resistor loop, so whatever the chip adds at the pin adds to V0's own 166 fF and lowers the V0 pole. The largest capacitance allowed on IIN, to ground, is 0.3 pF, and the largest coupling allowed from IIN into any output outside the macro is 0.1 fF, since 1 fF there moves the low-pass output at 10 f0 by about 0.4 dB. Inside the macro IIN couples 4.5 fF into IBS and 0.30 fF to 0.38 fF into each other output, all in the core, and the macro's own routes add none (doc/notes/macro-layout.md). The top bench, which signs off the drawn macro, loads IIN with 0.3 pF.

| Capacitance on IIN (pF) | Q, tt | Q, slow_cold | Q, fast_hot | Worst magnitude error of the five outputs (dB) |
|---|---|---|---|---|
| 0 | 1.022 | 1.031 | 1.035 | 0.60 |
| 0.3 | 1.031 | 1.042 | 1.046 | 0.76 |
| 0.6 | 1.041 | 1.053 | 1.058 | 0.93 |
| 1.0 | 1.055 | 1.071 | 1.076 | 1.30 |
| 1.4 | 1.072 | 1.092 | 1.097 | 2.44 |

Run: `signoff sim signoff/top.toml top --corner tt,slow_cold,fast_hot --at cin=1e-18,0.3p,0.6p,1p,1.4p -j 2` on the extracted macro of commit 2614147, code 15, TRIM 9. The error is the largest over the three corners, against the ideal biquad at its own f0 and Q, and the 1 dB row of the drawn macro is kept with 0.24 dB to spare at 0.3 pF.

## Layout

The macro is drawn in Magic by layout/nb_top.tcl, which draws nb_core, nb_bias and nb_decode and places them as subcells. The bias and the decode lie under the MIM array, whose VSS bottom plate shields them from the integrator plates, and every pin lies on the edge on met3. `make layout` writes build/layout/nb_top.gds and the LEF abstract build/layout/nb_top.lef, in which the body apart from the pins is obstruction.

| Cell | Width (um) | Height (um) | Area (um²) |
|---|---|---|---|
| nb_top | 483.27 | 214.38 | 103,602 |
| nb_core | 476.77 | 207.38 | 98,872 |
| nb_bias | 158.46 | 61.60 | 9,761 |
| nb_decode | 47.02 | 8.50 | 400 |

The areas are signoff's figures (CELL.area_um2) from `signoff run` of signoff/top.toml, core.toml, bias.toml and decode.toml on commit 2614147, and the whole CI runs on commits f2ef7b1 and 1c46b8d gave the same four figures. The macro misses the 60,000 um² of its budget, because the core keeps its floorplan, and the bias and the decode add nothing to the core's bounding box. Three floorplans were drawn, and the smallest, 91,379 um², was not taken because it adds about 25 fF to each mirror node of Gm1 (doc/notes/macro-layout.md).

Pins, with x and y from the macro's lower-left corner, from `make pins` on commit 1c46b8d (layout/pins.py reads them from build/layout/nb_top.lef):

| Pin | Side | Layer | x (um) | y (um) |
|---|---|---|---|---|
| VCM | left | met3 | 0.00 to 2.00 | 148.35 to 148.85 |
| ILP | left | met3 | 0.00 to 2.00 | 124.35 to 124.85 |
| IHP | left | met3 | 0.00 to 2.00 | 125.35 to 125.85 |
| IBP | left | met3 | 0.00 to 2.00 | 126.35 to 126.85 |
| IBS | left | met3 | 0.00 to 2.00 | 127.35 to 127.85 |
| IAP | left | met3 | 0.00 to 2.00 | 128.35 to 128.85 |
| VDD | left | met3 | 0.00 to 5.25 | 105.60 to 107.60 |
| VSS | left and bottom | met3 | 0.00 to 2.75 | 0.00 to 2.00 |
| IIN | bottom | met3 | 84.67 to 85.67 | 0.00 to 3.75 |
| CODE0 | bottom | met3 | 425.05 to 426.05 | 0.00 to 2.00 |
| CODE1 | bottom | met3 | 429.97 to 430.97 | 0.00 to 2.00 |
| CODE2 | bottom | met3 | 434.89 to 435.89 | 0.00 to 2.00 |
| CODE3 | bottom | met3 | 439.81 to 440.81 | 0.00 to 2.00 |
| PD | bottom | met3 | 444.73 to 445.73 | 0.00 to 2.00 |
| TRIM0 | bottom | met3 | 449.65 to 450.65 | 0.00 to 2.00 |
| TRIM1 | bottom | met3 | 454.56 to 455.56 | 0.00 to 2.00 |
| TRIM2 | bottom | met3 | 459.49 to 460.49 | 0.00 to 2.00 |
| TRIM3 | bottom | met3 | 464.41 to 465.41 | 0.00 to 2.00 |

IIN sits between two VSS shapes on the bottom edge, with a VSS rail along that edge from the VSS pin. The outputs each carry 1.3 fF to 10.2 fF of the macro's own route, which the benches add to the extracted blocks (benches/routes.spice).

![nb_top layout](../layout/nb_top.png)
