# Section A

Section A is the cascade's second section, a biquad at 0.588 of the centre with Q 3.83 and a notch at 0.323 of the centre. It is built from the shared leaves as nb_section_b is, with Gm2 as nb_gm_tuned_steady and Gm3 as nb_gm_tuned_double, so Gm3 = 2·Gm2 and C2/C3 carries the rest of Q². The output sums Gm1's in-phase copy (a = 1) with 0.302·I3 from an nb_tap of ratio 0.604 on Gm3's DP and DN. The bench is benches/section_a.sp, run with `signoff sim signoff/cascade.toml section_a --corner tt --at code=0,15`. It loads the input node with 20 fF for section B's output branch and route. The Gm·Rout, Gm2, tail and swing rows below were read from spare copies of Gm1 and Gm2 beside the section, in a bench block that has since been taken out, and the cascade's own swing is printed by its cascade_tran bench.

## Sizes

| Part | Size | Reason |
|---|---|---|
| C2 | 107 units, 133.75 pF | f0 at 0.588 of the centre with C3 of 14 units |
| C3 | 14 units, 17.5 pF | C2/C3 near 7.6 for Q 3.83 with Gm3 = 2·Gm2 |
| C2's series element | res_high_po_5p73, 0.85 um (mirror part, 121 Ω) and 4.2 um (V0 and pair part, about 310 Ω) | about 58 ns with C2 |
| C3's series element | res_high_po_1p41, 0.8 um (mirror part, 462 Ω) and 3.2 um (V0 and pair part, about 1020 Ω) | about 26 ns with C3 |
| Notch tap | nb_tap ratio 0.604 on Gm3's DP and DN | each of Gm3's two loads carries half of I3, so b = 0.302 |
| Spare outputs | Gm1's OP2 and ON2, Gm2's OP2 and ON2, Gm3's OP1, OP2 and ON2 to VSS | no signal current into VCM |
| Clamps | V0, V1 and V2 to VCM in power-down | a wake from an empty state |

C2's element cancels the lags that both loops of the biquad share (the V0 pole, Gm1 and Gm2), and C3's element cancels the lag of Gm3, which only the outer loop holds. The hand split takes 8 ns of mirror lag for each OTA, 22 ns of Cdg/gm zero for a tuned pair, 11 ns for Gm1's fast pair and 17 ns for the V0 pole. That gives C2 16 ns of mirror lag and 50 ns of V0 and pair lag, and C3 8 ns and 22 ns. The hand total of 96 ns set Q within 1% at the first run. After the spare outputs moved to VSS the total became about 84 ns (see the last entry below).

## Results at tt

The final sizes give f0 over the centre 0.5891 at code 15 and 0.5955 at code 0, Q 3.858 and 3.750, and the notch at 0.3244 and 0.3278 of the centre, 50.0 dB and 43.7 dB below the gain at the centre (`make sections` on commit 741b816, schematic sections, run folder build/sections). The table below is the first cut's, with 96 ns of lead and the spare outputs in VCM (run folder build/section_a/final).

| Figure | Code 15 | Code 0 | Plan |
|---|---|---|---|
| f0 over the centre | 0.5881 | 0.5952 | 0.588 |
| Q | 3.845 | 3.747 | 3.83 |
| Notch over the centre | 0.3244 | 0.3278 | 0.323 |
| Notch depth below the gain at the centre | 58.8 dB | 44.5 dB | |
| Gm2 | 13.22 uS | 3.305 uS | |
| Gm2·Rout of Gm2's copy onto C3 (V2) | 762 | 190 | at least 200 at code 0 |
| Gm2·Rout of Gm1's copy onto C2 (V1) | 762 | 191 | |
| Gm1·Rout of Gm1's copy onto C2 (V1) | 762 | 762 | |
| Peak I2 over the section's input | 1.01 | 0.97 | |
| Peak I3 over the section's input | 3.89 | 3.77 | |
| Gm2's tail, from its output with the pair fully switched | 2.38 uA | 0.60 uA | |

Rout is about 58 MΩ on both integrating nodes. The notch is read at the grid point of least gain, and the grid of 400 points a decade steps 0.58%.

The swing of A's integrators depends on what section B passes. With the 0.3 uA tone at the cascade's input, B's gain at the centre of 0.173 gives A at most 52 nA. Gm3 then peaks at no more than 4.2% of its tail at code 15 and 16% at code 0, and Gm2 at 2.2% and 8.4%. At A's own f0, B passes about 0.55 of its centre gain, so the peak of Gm3 at code 0 is nearer 9%.

## Failures and misses

**f0 1.4% high with the hand capacitors.** C2 of 104 units and C3 of 14 gave f0 0.5965, Q 3.786 and the notch at 0.3300 (build/section_a/cut1). One C3 unit moves f0 by 3.5%, so f0 was set with C2. C2 of 107 units gave f0 0.5881, Q 3.830 and the notch at 0.3244 (build/section_a/cut2).

**f0 4.6% high at code 0.** With Gm2 as nb_gm_tuned and the first nb_gm_tuned_double, f0 over the centre was 0.6150 at code 0 with Q 3.750 and the notch at 0.3393 (build/section_a/cut2_code0). Section B showed the same, 0.977 at code 15 and 1.018 at code 0 (build/section_a/ref_b and ref_b_code0). The cause is the idle units' dummy drains below the load cascodes, which add a fixed part to Gm (doc/notes/cascade-tracking.md). With nb_gm_tuned_steady and the revised double, f0 is 0.5952 at code 0, still 1.2% high. What remains is the gate capacitance of Gm3's idle pairs, which leaves V2 as the code falls.

**The lag at tt.** With the series elements shorted, Q was 4.432 at code 15 and 3.884 at code 0 (build/section_a/no_lead and no_lead_code0). Against the loss read from the spare copies, that puts the lag at 87 ns, where the hand sizes gave 96 ns of lead. The 9 ns over the lag makes up the integrators' loss at code 15 and fades at code 0.

**Q falls 2.6% at code 0.** Q is 3.845 at code 15 and 3.747 at code 0. The loss raises 1/Q by 1/(Q·Gm2·Rout1) + Q/(Gm3·Rout2), 0.0029 at code 15 and 0.0114 at code 0, and the 9 ns of excess lead is worth four times less at code 0.

**Gm2·Rout is 190 at code 0, 5% short of 200.** With nb_gm_tuned as Gm2 it was 200 at code 0 (build/section_a/probe2_code0). nb_gm_tuned_steady's Gm is 0.25 of its code-15 value at code 0 rather than 0.259, and Rout is the same, so the product falls to 190 (build/section_a/final). The shortfall costs about 0.2% of Q at code 0. At the operating point of Gm2's OP1 copy (build/section_a/rout_devices, a run of a bench block since taken out), the sink's self-cascode gives about 69 MΩ and the degenerated PMOS source about 140 MΩ. The sink's nfet_01v8 mirror sits at 0.20 V of drain voltage against 0.22 V of saturation voltage, so its output resistance is only 0.6 MΩ, and the cascode's gain of 14 over it sets the sink. Raising Rout means lengthening nb_ota's sink self-cascodes (the two diode cascodes and the four output cascodes together, so that they still match). nb_ota is shared, so this section leaves it unchanged.

**The shared measure found no notch frequency.** A spare copy of Gm3 in the bench moved the least gain to a point where the shared block's crossing search found nothing (build/section_a/swing1). The shared block now reads the frequency of least gain directly. The spare copy of Gm3 was taken out, because it read 26.44 uS against Gm2's 13.22 uS, exactly twice, and the bench takes Gm3 and its tail as twice Gm2's.

**Spare outputs in VCM.** The first cut returned every spare OTA output to VCM. In the cascade their signal current crossed the VCM pin's 100 Ω and reached every OTA's reference, and the cascade's response near three times the centre bottomed out at -38.4 dB (doc/notes/cascade.md). The spare outputs now go to VSS.

**Spare outputs to VSS moved Q.** Returning the spare outputs to VSS puts their NMOS copies at zero drain voltage, which changes the capacitance on the OTAs' sink nodes. Q at code 15 fell from 3.845 to 3.783. The V0 and pair parts of the series elements were shortened from 5.5 um to 4.2 um (C2) and from 4.3 um to 3.2 um (C3), about 84 ns in all, which brought Q to 3.858 at code 15 and 3.750 at code 0.

