# nerve-biquad datasheet

nerve-biquad is a current-mode OTA-C biquad for SKY130 (sky130A). One input current gives five simultaneous output currents, low-pass (ILP), high-pass (IHP), band-pass (IBP), band-stop (IBS) and all-pass (IAP), with Q of 1 and unit pass-band gain. A static 4-bit code sets the centre frequency from 25 kHz to 100 kHz in 16 linear steps. A constant-gm bias on one res_high_po resistor holds the centre frequency within ±15% of its 27 C value from -40 C to 85 C without trim. The block is meant for the bioimpedance channel of a wearable patch, where the five outputs serve demodulation and rejection at once.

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

Each output delivers its current into a load held near VCM. The figures below use 10 kOhm of res_high_po to VCM on every output, read through a 0 V source in series with the load. The input is driven from a current source with 10 MOhm in parallel.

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
| tt | 100.62 | 100.92 | 0.29 | 1.011 | 1.024 |
| slow_cold | 130.97 | 131.48 | 0.39 | 1.020 | 1.033 |
| fast_hot | 100.10 | 100.61 | 0.51 | 1.019 | 1.036 |

The model bench printed every figure of this table in `signoff run signoff/biquad.toml` in the CI run of commit 4992ba0, and `signoff sim signoff/biquad.toml model --corner tt,slow_cold,fast_hot` runs it alone. The model's records over code, temperature and amplitude are in doc/notes/model.md, from `make model-records` in a clone of commit 73cd1b5. On the model, the f0 drift from -40 C to 85 C grows from 4.7% at code 15 to 5.6% at code 0 at tt, and to 8.2% at code 0 at fast_hot. Its low-pass THD at 0.3 uA agrees with the extracted core within 0.1 dB at code 0 and reads about 1 dB lower at code 15.

## Area

`signoff run signoff/core.toml` reports nb_core.area_um2 = 97,918 um² for the drawn core: the four transconductors, both capacitors with their series resistors and the tail reference diode. The bias (nb_bias) and the code decode (nb_decode) are not drawn and are not in that figure.

![nb_core layout](../layout/nb_core.png)
