# nb_cascade

nb_cascade joins sections B, A and C in that order, each section's output tap driving the next section's V0, with one nb_bias, one nb_decode and one tail reference diode for all three. The first whole run of the cascade met every row at tt except the third harmonic, and a wake took 550 us. This note keeps those failures with their causes and fixes. The figures come from `signoff sim signoff/cascade.toml BENCH --corner tt` runs on the schematic sections, with the drawn bias and decode extracted.

## Spare outputs in VCM

The sections first returned every spare OTA output (the copies that no node uses) to VCM. At code 15 the cascade's gain three times the centre above the centre was only 38.3 dB against the 40 dB of cascade_harmonic, and the response near 300 kHz bottomed out at -38.4 dB at 293 kHz instead of falling into C's notch (run folders build/me/cascade_ac and build/me/probe_cascade, a copy of the ac bench that prints the response near the notch). Moving C's notch down by a smaller output tap changed the figure by 0.2 dB, so the notch's place was not the cause.

With the bench's VCM source stiff (100 Ω replaced by 1 mΩ) the same cascade gave 51.9 dB and a notch of -53.3 dB at 305 kHz (build/me/probe_cascade_vcm). The spare outputs carry the signal currents of every OTA, which in the 100 Ω of the VCM pin become a voltage on every OTA's reference input and so a second path to IOUT. The biquad has no spare outputs apart from Gm0's, which nb_ota_single leaves out.

The spare outputs now go to VSS. Each then carries its PMOS copy's current into VSS and leaves its NMOS copy off, and no signal current enters VCM. At code 15 the harmonic rose to 49.3 dB, with the ripple at 0.92 dB and the stop band at 34.8 dB (build/me/cascade_ac). The NMOS copies at zero drain voltage change the capacitance on the sink nodes, which moved Q in A and C by about 2%, and their series elements were set again (doc/notes/section-a.md, doc/notes/section-c.md).

## Wake from a drifted state

The wake bench holds PD high through the supply ramp and releases it at 100 us, with the tone at the centre of code 0. The first cut took 550 us against the 400 us of cascade_wake. After release IOUT swung by up to ±3.7 uA, ten times its steady amplitude, and the swing decayed only slowly (build/me/probe_wake). In power-down V1 and V2 of every section float, and the high-Q sections A and C ring from whatever state they drifted to.

Each section now has two more clamps, like its input clamp, that tie V1 and V2 to VCM in power-down, so every wake starts from an empty state. The wake then takes 80 us at tt (build/me/cascade_wake).

## Tuning law

The first section's f0 at code 0 lay 4.3% above 5/20 of its code-15 value, which would have used up cascade_tracking's 3% in every section. The cause and fix are in doc/notes/cascade-tracking.md.

## Output offset

The wake bench's steady IOUT swings from +0.229 uA to -0.359 uA at tt, code 0, which is a DC offset of about -65 nA on a schematic with no mismatch (build/me/cascade_wake). The taps and copies of section C carry it into the 10 kOhm load as about 0.65 mV. No row judges it. It is left for the next step, with the mismatch runs.
