# Section C

Section C is the cascade's third and last section, a biquad at 1.702 of the centre with Q 3.83 and a notch at 3.10 of the centre. Its output OUT is the cascade's IOUT. It is built from the shared leaves as nb_section_b is, with Gm2 as nb_gm_tuned_steady and Gm3 as nb_gm_tuned_double, so Gm3 = 2·Gm2 and C2/C3 carries the rest of Q². The output sums Gm1's in-phase copy (a = 1) with 3.31·I3 from Gm3's two in-phase outputs and an nb_tap of ratio 2.62. The bench is benches/section_c.sp, run with `signoff sim signoff/cascade.toml section_c --corner tt`.

## Sizes

| Part | Size | Reason |
|---|---|---|
| C2 | 35 units, 43.75 pF | f0 at 1.70 of the centre with C3 of 4.6 units |
| C3 | 4 units and a part unit of 25 um by 15 um, about 5.75 pF | C2/C3 for Q 3.83 with the lag cancelled, since about 1 pF of Gm3's gates and wiring sits beside it on V2 |
| C2's series element | res_high_po_5p73, 2.5 um (mirror part) and 12.7 um (V0 and pair part) | about 46 ns with C2 |
| C3's series element | res_high_po_1p41, 6.0 um (mirror part) and 24.6 um (V0 and pair part) | about 46 ns with C3 |
| Output tap | nb_tap ratio 2.62 on Gm3's DP and DN | 1.31·I3, with Gm3's OP1 and OP2 b = 3.31 |
| Spare outputs | Gm1's OP2 and ON2, Gm2's OP2 and ON2, Gm3's ON2 to VSS | no signal current into VCM |
| Clamps | V0, V1 and V2 to VCM in power-down | a wake from an empty state |

The hand split of each series element gives a quarter of its lead to mirror lag and three quarters to the V0 pole and the pairs' Cdg/gm zero, from the single section's 0.3° of mirror lag in 1.1° an integrator at 100 kHz.

## Results at tt

The final sizes give the figures below (`make sections` on commit 741b816, schematic sections, run folder build/sections).

| Figure | Code 15 | Code 0 | Plan |
|---|---|---|---|
| f0 over the centre | 1.705 | 1.750 | 1.702 |
| Q | 3.823 | 3.731 | 3.83 |
| Notch over the centre | 3.098 | 3.167 | 3.10 |
| Notch depth below the gain at the centre | 42.2 dB | 54.3 dB | |

The first cut with nb_gm_tuned as Gm2 and 30 ns series elements gave the figures below (run folder build/section_c/final). The Gm·Rout and swing rows come from that run, read by a bench block that has since been taken out.

| Figure | Code 15 | Code 0 | Plan |
|---|---|---|---|
| f0 over the centre | 1.699 | 1.795 | 1.702 |
| Q | 3.831 | 3.563 | 3.83 |
| Notch over the centre | 3.082 | 3.256 | 3.10 |
| Notch depth below the gain at the centre | 45.1 dB | 47.2 dB | |
| Gm1's copy onto C2, Gm1·Rout | 769 | 764 | |
| Gm2's copy onto C3, Gm2·Rout | 762 | 200 | at least 200 at code 0 |
| Gm2 peak over its tail, 0.3 uA in the pass band at the cascade's output | 1.9% | 6.5% | |
| Gm3 peak over its tail, same tone | 3.3% | 12.1% | 12% or less |

Gm·Rout is read at 0.01 Hz as each integrating node over the input of the copy that drives it, with the input taken against VCM. Rout is about 56 MΩ on both V1 and V2, so the present nb_ota gives 200 at code 0 on Gm2's copy and needs no change. In the terms of the loss, Gm2·Rout on V1 is about 200 and Gm3·Rout on V2 about 400 at code 0, which raises 1/Q by about 0.011 there against 0.003 at code 15. The swing uses the plan's gm over tail current of 6.7 per volt and peaks at the upper band edge.

## Failures and misses

**The shared measure found no notch frequency.** benches/section_measure.spice looks for the frequency where the gain equals its own minimum, and ngspice finds no crossing there (build/section_c/first). The bench now sets the shared block's notch to 0 and takes the notch where the slope of the gain in dB changes sign.

**The integrator gain read 1.5 on V1.** The first reading took V1 over V0 against ground, in a run into build/section_c/split_tt15 that the corrected run has since replaced. Far below f0 the loop leaves almost nothing on V0, and the idle outputs move VCM through the pin's 100 Ω by as much. Taken against VCM the same run gives 769.

**f0 and Q with the hand sizes.** C2 of 36 units and C3 of 5 with 0.7 kΩ and 4.7 kΩ gave f0 1.626 and Q 4.01 (build/section_c/first). C2 of 33 units gave f0 1.699 and Q 3.889 (build/section_c/c2_33_c3_5). A sweep of the series R·C over 20, 28 and 36 ns gave Q 4.15, 3.89 and 3.67 with f0 1.700 to 1.698 (build/section_c/sweep_tau), from which 30 ns was taken for Q 3.83.

**Q falls 7% at code 0.** At 30 ns Q is 3.831, 3.757, 3.677 and 3.563 at codes 15, 10, 5 and 0 (build/section_c/codes). Less than half of that is integrator loss. The rest is lag that 30 ns leaves uncancelled, about 0.015 rad at code 15, which lifts Q at code 15 and fades in proportion to frequency. At 37.5 ns the lag is cancelled: Q is 3.625 at code 15 and 3.514 at code 0, a change in 1/Q of 0.0087 that the loss alone accounts for, and the notch deepens to 50 dB and 54 dB below the centre (build/section_c/c2_33_c3_5_tau37 and c2_33_c3_5_tau37_code0). Q 3.83 with full cancellation and f0 at 1.70 needs C2 near 34.8 units and C3 near 4.67 units (5.84 pF). Whole units miss. C3 of 4 units with C2 of 33 gives f0 1.866 and Q 4.07 (build/section_c/c2_33_c3_4_tau37), and C3 of 5 units gives Q 3.63 at the right f0. This cut keeps 5 units and sets Q with the series elements as asked, so about a quarter of the V0 and pair lag is still uncancelled and Q at code 0 stays 7% low. A capacitor of 4.67 units on V2, for instance two units in series beside four, would let the series elements cancel the lag alone and hold Q within about 3% from code 15 to code 0.

**f0 is 5.7% high at code 0.** f0 over the centre is 1.699 at code 15 and 1.795 at code 0, whatever the series elements (build/section_c/codes, build/section_c/c2_33_c3_5_tau37_code0). Gm2·Rout falls from 762 to 200 rather than to 190, so Gm2 at code 0 is about 5% above 5/20 of its code-15 value while Rout holds. Section B's bench shows the same, 0.977 at code 15 and 1.018 at code 0 (build/section_c/section_b_codes). It lies in the shared tuned OTAs, so the cascade_tracking row, ±3%, will see it in every section. The notch moves with f0, to 3.256 at code 0.

**The notch at code 15 is 0.6% low.** Notch over f0 is 1.814 against sqrt(3.31) = 1.819, and f0 is 0.2% low. Both are inside 1%.

**The part unit and full cancellation.** With C3 as four units and a part unit of 25 um by 17 um, C2 of 35 units and the series elements at about 37.5 ns, Q was 3.929 at code 15 and 3.735 at code 0, and f0 1.696 (build/me/section_c). nb_gm_tuned_steady's dummy drains on DP add a little lag, so 37.5 ns no longer cancelled it. At about 42 ns Q was 3.807 and 3.706, 2.7% apart, which is the integrators' loss. A part unit of 25 um by 15 um then put f0 at 1.708 and Q at 3.849 and 3.738.

**The f0 error at code 0 came from the OTAs' load cascodes.** With Gm2 as nb_gm_tuned_steady and Gm3 as the steady nb_gm_tuned_double, f0 over the centre is 1.708 at code 15 and 1.751 at code 0, 2.5% high rather than 5.7%. What remains is the gate capacitance of Gm3's idle pairs on the small C3 (doc/notes/cascade-tracking.md).

**Spare outputs to VSS moved Q.** Returning the spare outputs to VSS instead of VCM (doc/notes/cascade.md) puts their NMOS copies at zero drain voltage, which changes the capacitance on the OTAs' sink nodes. Q at code 15 rose from 3.849 to 3.933. The series elements went from about 42 ns to about 46 ns, which brought it to 3.823 and Q at code 0 to 3.731, 2.4% apart.

