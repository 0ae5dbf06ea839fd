# nerve-biquad datasheet

nerve-biquad is a current-mode OTA-C biquad for SKY130 (sky130A). One input current gives five simultaneous output currents, low-pass (ILP), high-pass (IHP), band-pass (IBP), band-stop (IBS) and all-pass (IAP), with Q of 1 and unit pass-band gain. A static 4-bit code sets the centre frequency from 25 kHz to 100 kHz in 16 linear steps. A constant-gm bias on one res_high_po resistor holds the centre frequency within ±15% of its 27 C value from -40 C to 85 C without trim. The block is meant for the bioimpedance channel of a wearable patch, where the five outputs serve demodulation and rejection at once.

A power-down pin, PD, turns the bias and every transconductor off and ties the input to VCM, for a channel that is duty-cycled. A 4-bit process trim, TRIM0 to TRIM3, sets the bias resistor once for each part at 27 C, so that f0 at code 15 comes back to 100 kHz at any process corner.

Four transconductors set the response. Gm0 is an active resistor at the input node V0, Gm1 is the summer, and Gm2 with C2 and Gm3 with C3 are the two integrators. Gm2 and Gm3 each have 20 pair units. Five are always on and the code switches groups of 1, 2, 4 and 8, so f0 is (5 + code)/20 of its code-15 value. The core is drawn in Magic, and every figure below marked "extracted core" simulates the netlist that Magic extracted from it. The bias and the code decode are schematics.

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

The tables and plots of the extracted core were rerun in a clone of commit 279f3d8 on 2026-12-24, where `make datasheet-data` took 11 min 54 s and `make linearity` 7 min 19 s on 8 cores. Every figure below that comes from those two targets matched that run, and `make datasheet-plots` drew the same three plot files from it, byte for byte. The noise figures come from `make noise` in the CI run of commit 4992ba0, and the figures of other runs name them where they stand.

## Centre frequency against code

f0 is the geometric mean of the band-pass -3 dB edges, on the extracted core, from `make datasheet-data` (`signoff sim build/datasheet/biquad.toml codes --corner tt,slow_cold,fast_hot`). The specification sets the span and monotonicity at tt only. At slow_cold the constant-gm current is highest and the MIM capacitance lowest, so f0 sits about 30% above tt at every code.

| Code | tt (kHz) | slow_cold (kHz) | fast_hot (kHz) |
|---|---|---|---|
| 0 | 25.93 | 33.92 | 24.86 |
| 1 | 30.91 | 40.41 | 29.85 |
| 2 | 35.90 | 46.90 | 34.84 |
| 3 | 40.88 | 53.39 | 39.84 |
| 4 | 45.87 | 59.88 | 44.84 |
| 5 | 50.85 | 66.38 | 49.86 |
| 6 | 55.84 | 72.87 | 54.88 |
| 7 | 60.83 | 79.37 | 59.92 |
| 8 | 65.83 | 85.87 | 64.96 |
| 9 | 70.82 | 92.38 | 70.01 |
| 10 | 75.82 | 98.88 | 75.08 |
| 11 | 80.83 | 105.39 | 80.16 |
| 12 | 85.84 | 111.91 | 85.25 |
| 13 | 90.86 | 118.43 | 90.35 |
| 14 | 95.88 | 124.95 | 95.48 |
| 15 | 100.91 | 131.48 | 100.61 |

The plots of this datasheet are drawn by doc/plots.py (`make datasheet-plots`) from the data of `make datasheet-data`.

![f0 against code](plots/f0_code.png)

## Process trim

TRIM0 to TRIM3 set the bias resistor once for each part, at test or by the system's own calibration, so that f0 at code 15 comes back to 100 kHz at any process corner. The calibration temperature is 27 C. The part is set at code 15 to the TRIM code whose band-pass f0 is nearest 100 kHz, and the code does not follow temperature afterwards. A higher TRIM removes segments from the resistor and raises f0. The default code is 9, the code nearest 100 kHz at tt. The figures of the other sections come from runs made before the trim was added, when the resistor was one chain of 84.6 kOhm, the value that TRIM 9 gives at tt.

f0 at code 15 against TRIM at tt comes from the extracted core, from the trim step of `make datasheet-data` (`signoff sim build/datasheet/biquad.toml -j 2 trim --corner tt,slow_cold,fast_hot --out build/datasheet/trim`), which was run on its own after `make datasheet-config` at commit b830ae2, with its plot drawn by doc/plots.py from that data. One run steps all 16 codes, so mismatch would stay that of one part.

| TRIM | f0 at code 15, tt (kHz) | Step from the code below (%) |
|---|---|---|
| 0 | 75.18 |  |
| 1 | 77.30 | 2.82 |
| 2 | 79.58 | 2.94 |
| 3 | 81.98 | 3.02 |
| 4 | 84.60 | 3.19 |
| 5 | 87.35 | 3.25 |
| 6 | 90.33 | 3.41 |
| 7 | 93.51 | 3.52 |
| 8 | 97.04 | 3.78 |
| 9 | 100.78 | 3.85 |
| 10 | 104.87 | 4.07 |
| 11 | 109.31 | 4.23 |
| 12 | 114.28 | 4.54 |
| 13 | 119.65 | 4.70 |
| 14 | 125.65 | 5.01 |
| 15 | 132.21 | 5.22 |

![f0 against TRIM](plots/f0_trim.png)

The same run picks the code nearest 100 kHz at each corner's own temperature.

| Corner | Chosen TRIM | f0 at code 15 (kHz) | Residual (%) |
|---|---|---|---|
| tt (1.8 V, 27 C) | 9 | 100.78 | 0.78 |
| slow_cold (ss, 1.6 V, -40 C, low R and C) | 1 | 99.77 | 0.23 |
| fast_hot (ff, 2.0 V, 85 C, high R, low C) | 9 | 100.60 | 0.60 |

A step moves f0 by 2.8% to 5.4% at the three corners, so the residual after trimming is at most about 2.7%. With 40 mismatch samples at slow_cold and at fast_hot, every sample found a code within 100 kHz ±5%, with a residual of at most 1.95% (`make trim-mismatch`, doc/notes/trim.md). The drift of f0 from -40 C to 85 C stays within 15% at TRIM 0 and TRIM 15 at every corner but one. At ss, 1.6 V with low resistance and TRIM 15, f0 falls 17.1% at 85 C, because the lowest resistor gives 2.7 uA of bias current, more than the core's headroom at 1.6 V allows. A part at that corner trims to a low code and never uses TRIM 15 (doc/notes/trim.md).

## Responses and temperature

The five responses at code 0 and code 15 come from the extracted core at tt (`signoff sim build/datasheet/biquad.toml responses --corner tt`). The magnitudes are against IIN. ILP and IHP are inverted, so their phase starts at 180 degrees.

![five responses](plots/responses.png)

f0 at code 15 against temperature comes from the extracted core at tt, once with the constant-gm bias of nb_bias and once from a fixed bench current into IB equal to the bias output at 27 C (`signoff sim build/datasheet/biquad.toml temperature temperature_fixed --corner tt`). The constant-gm bias moves f0 by +4.8% to -4.4% over -40 C to 85 C, against +16.1% to -9.5% from the fixed current.

![f0 against temperature](plots/drift.png)

## Electrical characteristics

Code 15 unless stated. The source column says whether a figure comes from the extracted core or the schematic. The runs are `make datasheet-data` (its commands are in doc/datasheet.mk) and `make noise`, except where a row names another.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| f0 drift, -40 C to 85 C against 27 C | 4.70 | 4.83 | 5.20 | % | extracted core, drift bench |
| Band-pass Q | 1.024 | 1.024 | 1.036 | | extracted core, ac bench |
| Low-pass gain at f0/10, error against the ideal biquad | -0.014 | -0.013 | -0.012 | dB | extracted core, ac bench |
| High-pass gain at 10 f0, error against the ideal biquad | 0.263 | 0.263 | 0.335 | dB | extracted core, ac bench |
| Band-pass gain at f0 | 0.314 | 0.314 | 0.440 | dB | extracted core, ac bench |
| Band-stop gain at f0/10, error against the ideal biquad | -0.019 | -0.017 | -0.017 | dB | extracted core, ac bench |
| All-pass gain at f0 | 0.398 | 0.398 | 0.616 | dB | extracted core, ac bench |
| Worst magnitude error of the five outputs, f0/10 to 10 f0 | 0.475 | 0.475 | 0.616 | dB | extracted core, ac bench |
| Worst phase error of the five outputs, f0/2 to 2 f0 | 4.72 | 4.72 | 6.38 | deg | extracted core, ac bench |
| Low-pass DC gain at code 0, 200 mismatch samples | -0.26 | | 0.17 | dB | extracted core, dcgain bench |
| Low-pass THD, 0.3 uA peak at f0/5 | -63.35 | -63.12 | -60.52 | dBc | extracted core, tran bench |
| Supply power | 73.8 | 77.8 | 78.2 | uW | extracted core, power bench |
| Bias current IB | 0.881 | 0.996 | 1.089 | uA | extracted core, startup bench |
| Bias start-up after a 10 us supply ramp | 9.81 | 10.51 | 11.37 | us | extracted core, startup bench |
| Gm0 loop phase margin | 51.95 | 54.20 | 55.60 | deg | extracted core, loop bench |
| Low-pass output noise, 1 kHz to 1 MHz | 2.15 | 2.51 | 2.95 | nA rms | extracted core, noise bench, estimate |
| Low-pass output noise density at 10 kHz | 5.31 | 5.91 | 6.46 | pA/sqrt(Hz) | extracted core, noise bench, estimate |
| Low-pass output noise density at 100 kHz | 3.54 | 4.14 | 4.91 | pA/sqrt(Hz) | extracted core, noise bench, estimate |

The low-pass DC gain is the spread of 200 mismatch samples at each corner, each sample within -1 dB to 1 dB. At tt it is -0.24 dB to +0.16 dB (lp_dc_gain_200 in `signoff run signoff/biquad.toml`), at slow_cold -0.26 dB to +0.16 dB and at fast_hot -0.24 dB to +0.17 dB (`make dcgain-corners` in a clone of commit 279f3d8, doc/notes/offset-code0.md). The 40-sample runs of `make datasheet-data` give a mean of -0.04 dB at tt and mean ±3 sigma from -0.30 dB to +0.22 dB.

The noise figures are estimates from .noise and gate nothing. ngspice has no noise in transient, and the noise bench reads the low-pass output as voltage over the nominal 10 kOhm load, so each figure includes that load's own thermal noise of 1.29 pA/sqrt(Hz) at 27 C (the ideal-filter case noise_ideal of the measurement tests). Without it, the filter's own integrated noise at tt is about 2.2 nA rms.

## Power-down

With PD high every tail, mirror and the bias are off, and a clamp ties IIN to VCM. On release the bias starts as it does after a supply ramp, and the integrators recover from whatever charge they kept. The figures come from the extracted core with the schematic bias and decode (`signoff sim signoff/biquad.toml standby wake --corner tt,slow_cold,fast_hot` on commit 61d2d82, doc/notes/power-down.md). The standby current is read from a transient with PD high from before the end of the supply ramp, once with the 0.3 uA tone driving IIN and once without, and the two agree to four digits. The wake time runs from PD falling until the band-pass amplitude at code 0, with a tone at f0, stays within 1 dB of its steady value.

| Parameter | tt | slow_cold | fast_hot | Limit | Unit |
|---|---|---|---|---|---|
| Supply current in power-down | 0.0046 | 0.0034 | 0.100 | 1 | uA |
| V0 in power-down, 0.3 uA tone on IIN | 0.899 to 0.902 | 0.893 to 0.907 | 0.899 to 0.901 | 0.85 to 0.95 | V |
| Largest output current in power-down (IAP) | 0.42 | 0.38 | 1.71 | 1 (budget) | nA |
| Wake after a power-down held through the supply ramp | 115.9 | 44.4 | 100.6 | 200 | us |
| Wake after a 5 us power-down pulse | 38.6 | 37.0 | 40.2 | 200 | us |

IBS (1.09 nA) and IAP (1.71 nA) exceed their 1 nA budget at fast_hot. The other outputs stay under 0.5 nA at every corner.

## Supply rejection

The figures are the output current for 1 V of sinusoidal ripple on VDD, with no input, at code 15 on the extracted core (`make supply`, which runs `signoff sim signoff/biquad.toml supply --corner tt,slow_cold,fast_hot`, on commit 2ba4e9f). The low-pass output is read at 1 kHz, the band-pass output at its own f0 and the high-pass output at 1 MHz.

| Output and frequency | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| ILP at 1 kHz | 0.0011 | 0.0020 | 0.0006 | uA/V |
| IBP at f0 | 0.016 | 0.022 | 0.015 | uA/V |
| IHP at 1 MHz | 0.213 | 0.223 | 0.209 | uA/V |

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

model/nb_biquad.sv is a real-number SystemVerilog model of all five outputs. It integrates the state equations of the signal flow above, with each transconductor output as a table of its large-signal transfer, tail limit included, behind a first-order lag for its excess phase, and each integrator capacitor with its series resistor. The model bench takes every parameter from block simulations of the transconductors and from the extracted core's node admittances at the same corner (doc/notes/model.md). It is held to the extracted core's band-pass f0 within 3%.

| Corner | Model f0 (kHz) | Extracted core f0 (kHz) | Error (%) | Model Q | Extracted core Q |
|---|---|---|---|---|---|
| tt | 100.47 | 100.78 | 0.30 | 1.012 | 1.024 |
| slow_cold | 130.57 | 131.06 | 0.37 | 1.020 | 1.033 |
| fast_hot | 100.09 | 100.60 | 0.51 | 1.020 | 1.037 |

The model bench printed every figure of this table in `signoff run signoff/biquad.toml -j 8` on commit 4b06273, with the trim chain in the bias at its default code, and `signoff sim signoff/biquad.toml model --corner tt,slow_cold,fast_hot` runs it alone. The model's records over code, temperature and amplitude are in doc/notes/model.md, from `make model-records` in a clone of commit 73cd1b5. On the model, the f0 drift from -40 C to 85 C grows from 4.7% at code 15 to 5.6% at code 0 at tt, and to 8.2% at code 0 at fast_hot. Its low-pass THD at 0.3 uA agrees with the extracted core within 0.1 dB at code 0 and reads about 1 dB lower at code 15.

The model has the pins PD and TRIM0 to TRIM3 of nb_top. With PD high every output carries zero current and every state holds, and the model goes on from those states when PD falls. TRIM scales Gm2 and Gm3 by the ratios of IB and of a pair device's gm that a simulation of nb_bias gives at the corner against the default trim. At code 15 and tt the model reads 74.4 kHz at TRIM 0 and 133.7 kHz at TRIM 15, against 75.2 kHz and 132.2 kHz for the extracted core, so it is 1.1% off at either end of the trim (runs named in doc/notes/model.md).

## Area

`signoff run signoff/core.toml` on commit 4b06273 reports nb_core.area_um2 = 98,872 um² for the drawn core: the four transconductors, both capacitors with their series resistors, the tail reference diode and the input clamp of power-down. The bias (nb_bias) and the code decode (nb_decode) are not drawn and are not in that figure.

![nb_core layout](../layout/nb_core.png)
