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

At fast_hot IBS carries 1.09 nA and IAP 1.71 nA in power-down, against the 1 nA budget for each output. Every output branch is a pfet_01v8_lvt mirror copy of w=8 l=0.6 under a pfet_01v8_lvt cascode, fed from the load diode at DP or DN. With every tail off the load diode still carries the leakage of the off pairs, so its gate settles where the load passes that leakage, and every copy mirrors it out. IBS joins two branches and IAP three, so they carry the most. The cascode gate floats up from the cascode bias diode, which has no current in power-down, but lvt cascodes still pass tens of picoamperes at that gate voltage.

The fix that the budget needs is a pull-up of each OTA's cascode bias, or of DP and DN, to VDD under SLEEPB, which turns the cascodes off hard. It changes the drawn core in four places and is not made yet. The budget stays in signoff/pending as standby_output_current with these figures. LP, HP and BP, which are single branches, stay under 0.5 nA at every corner.
