# Power-down

PD is high for power-down. nb_decode buffers it into SLEEP and SLEEPB. In nb_bias SLEEP grounds nmos_gate and IB and holds the start-up node low, SLEEPB lifts pmos_gate to VDD, and the start-up pull-up chain has its gates on SLEEP, so it is off. IB is the drain of the core's tail reference diode, so grounding it turns off every unit tail, the cascode bias and every mirror at once. In nb_core, XCLAMPN and XCLAMPP tie IIN to VCM while SLEEP is high, so an input current that keeps flowing returns into VCM instead of driving V0 to the drain junctions.

## Standby and wake

The figures come from `signoff sim signoff/biquad.toml standby wake` at tt (`--out build/me/standby`, `build/me/wake`) and at slow_cold and fast_hot (`--out build/me/pd`) on commit 61d2d82, with the extracted core and the schematic bias and decode. The standby bench holds PD high from t = 0 through the 10 us supply ramp and reads the supply current over 100 us to 200 us, once with the 0.3 uA tone at 20 kHz and once without. The wake bench runs code 0 with the tone at the band-pass f0, releases PD at 100 us after a power-down held through the ramp, and pulses PD for 5 us at 400 us.

| Figure | tt | slow_cold | fast_hot | Budget |
|---|---|---|---|---|
| Supply current, tone on and off (uA) | 0.0046 | 0.0034 | 0.100 | at most 1 (standby_current) |
| V0 with the tone (V) | 0.8986 to 0.9015 | 0.8932 to 0.9067 | 0.8991 to 0.9009 | VCM ±0.05 |
| Largest output current, IAP (nA) | 0.42 | 0.38 | 1.71 | at most 1 |
| Wake after a held power-down (us) | 115.9 | 44.4 | 100.6 | at most 200 (wake_time) |
| Wake after a 5 us pulse (us) | 38.6 | 37.0 | 40.2 | at most 200 (wake_time_pulse) |

The supply current and V0 stay the same to four digits with and without the tone, so the clamp returns the whole input current into VCM. At fast_hot the standby current is 100 nA, far above the few nanoamperes of the plan's hand figure, because the wide, short pfet_01v8_lvt mirror devices of the four OTAs leak at 85 C in the ff corner. It keeps a tenth of its limit.

## Output current in power-down

At fast_hot IBS carries 1.09 nA and IAP 1.71 nA in power-down, against the 1 nA budget for each output. LP, HP and BP, which are single branches, stay under 0.5 nA at every corner. Every output branch is a pfet_01v8_lvt copy of w=8 l=0.6 under a pfet_01v8_lvt cascode, against an nfet_01v8 copy under an nfet_01v8_lvt self-cascode. In power-down each side's gate settles where its diode passes the leakage of the devices that feed it, so each copy carries a current of the order of the off leakage of a wide lvt device at ff and 85 C, and the output is the difference of the two. IBS joins two branches and IAP three, so they carry the most.

Two experiments were run on a copy of the project with the schematic core (`signoff sim signoff/biquad.toml standby --corner fast_hot --schematic`), with ideal shorts standing in for power-down switches.

| Case | LP (nA) | BP (nA) | BS (nA) | AP (nA) | Run |
|---|---|---|---|---|---|
| as built | 0.40 | 0.40 | 1.09 | 1.70 | /tmp/pdx/base |
| cascode bias shorted to VDD | 1.41 | 1.40 | 3.33 | 6.18 | /tmp/pdx/pull |
| the same, and the NMOS diode nodes shorted to VSS | 5.94 | 5.94 | 8.13 | 12.19 | /tmp/pdx/pull2 |

A probe of Gm3 at the end of the same standby transient (schematic, fast_hot) shows both sides on the edge of conduction. The NMOS diode nodes sink_p and sink_n sit at 0.38 V, where the nfet_01v8 diodes pass the leakage of the feeds, and the output copies mirror it. The PMOS copies' gates sit within 20 mV of VDD and pass their own off leakage. Turning either side off harder raises the output current, because the two sides' leakages partly cancel as built and the harder off state removes only one of them. A pull-up of the cascode bias alone, the first fix considered, therefore makes the budget worse. A fix needs both sides of every output branch off in a balanced way, or a series switch in each output, which adds a device to every output of the drawn core. It is not made yet, and the budget stays in signoff/pending as standby_output_current with the figures of the first row.
