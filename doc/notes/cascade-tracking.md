# Tuning law of the cascade's OTAs

The cascade's band edges must follow (5 + code)/20 of their code-15 values within 3%. The first section built, B, put f0 at code 0 4.3% above 5/20 of its code-15 value (f0 over the centre 1.0183 at code 0 and 0.9766 at code 15, `signoff sim signoff/cascade.toml section_b --corner tt --at code=0,1,3,7,11,15`, run folder build/me/section_b_codes). Every step of the code moved f0 less than the last, which points at a part of Gm that does not scale with the code.

## Cause

nb_gm_tuned alone, driven at INN with INP at VCM and read at OP1 through a 0 V source at 1 kHz, gives the figures below at tt (benches/tuned_gm.sp, `signoff sim signoff/cascade.toml tuned_gm --corner tt --at code=0,1,7,14,15` on commit 741b816, run folder build/tuned_gm, schematic OTAs, which also gives nb_gm_tuned_steady's).

| Code | Units on | nb_gm_tuned Gm (uS) | nb_gm_tuned_steady Gm (uS) | Input capacitance (fF) |
|---|---|---|---|---|
| 0 | 5 | 3.413 | 3.303 | 324 |
| 1 | 6 | 4.068 | 3.963 | 335 |
| 7 | 12 | 7.985 | 7.920 | 403 |
| 14 | 19 | 12.536 | 12.528 | 481 |
| 15 | 20 | 13.186 | 13.186 | 492 |

nb_gm_tuned's Gm is 0.6517 uS a unit plus a fixed 0.154 uS, so Gm at code 0 is 0.2589 of its code-15 value instead of 0.25. The idle units' dummy pairs return their current below the load cascodes, so each cascode carries only the signal pairs' current, which follows the code. The load's drain then moves with the signal by i/gm of the cascode, and the load mirror's output resistance turns that into a copy gain of 1 + 1/(gm·ro). At code 15 that is about 1.2% and at code 0 four times as much, which adds the same 0.23 unit to Gm at every code.

The input capacitance falls by 11 fF for each idle unit, because an idle pair's source floats and its gate loses most of its capacitance. On a node with 20 pF that is 0.8% of f0 at code 0, and on section C's V2, which carries 40 pair gates beside about 6 pF, it is about 2.5%.

## Fix

The cascade's tuned OTAs (nb_gm_tuned_steady and nb_gm_tuned_double, both written by cells/gen_units.py) join the units' dummy drains to DP and DN, above the cascodes, so each cascode carries the whole tail at every code. The dummy pairs' gates sit at VCM, so they add no signal, and their drains add about 0.3 fF each to DP and DN. nb_gm_tuned_steady gives 0.2505 of its code-15 Gm at code 0, and the input capacitance of both is the same. Section B then gives f0 over the centre 0.9857 at code 0 and 0.9769 at code 15, 0.9% apart, which is the gate capacitance of its idle pairs (build/me/section_b_steady).

nb_gm_tuned, drawn in nb_core, keeps its dummy drains below the cascodes. The biquad's f0 at code 0 is 26.04 kHz against 100.89 kHz at code 15, 3.2% above 5/20, inside its own rows. Moving it would change the drawn units and OTAs, so it waits for the drawn cascade.
