# Function error at the top of the trim

At ss, 1.6 V and 85 C with low resistance and low capacitance, the headroom corner of lp_thd_ss_hot, the ac bench's worst function error at code 15 exceeds 1 dB from TRIM 12 upwards. It reads 1.02 dB at TRIM 12, 1.39 dB at TRIM 13, 2.04 dB at TRIM 14 and 3.40 dB at TRIM 15, against 0.80 dB or less at TRIM 0 to 11 and 0.79 dB or less at every code at tt (`make trim-headroom` on commit 833fbca, run folders build/trim_headroom/slow_cold_85 and build/trim_headroom/tt, on the extracted blocks). function_typical is set at tt alone, so no row judges these figures, and the datasheet names the codes so that no one sets them by hand.

The run reaches 85 C with `--corner slow_cold --at temp=85`, as lp_thd_ss_hot does. Each deck carries `.temp 85.0`, ngspice reports its analysis at TEMP = 85, and f0 at TRIM 15 reads 144.63 kHz against 162.62 kHz at 27 C.

## Where the error lies

Every miss lies in the low-pass output at 10 f0, where the ideal response is 40 dB down, and the same point is the worst at tt and TRIM 15 (0.79 dB). f0 falls behind the code at the same time, with steps of 3.7%, 3.1% and 0.6% into TRIM 13, 14 and 15 against about 4% below them, and Q falls from 1.026 at TRIM 13 to 0.997 at TRIM 15.

The same slow part with low resistance, at three temperatures and both ends of the supply, separates the supply's share of the error from the rest (`signoff sim signoff/biquad.toml ac --corner slow_cold --at temp=-40,27,85 --at vdd=1.6,2.0 --at trim=9,11,12,13,15 -j 3 --out build/trim_headroom/diagnosis`, on commit 833fbca).

| TRIM | -40 C, 1.6 V (dB) | 27 C, 1.6 V (dB) | 85 C, 1.6 V (dB) | -40 C, 2.0 V (dB) | 27 C, 2.0 V (dB) | 85 C, 2.0 V (dB) |
|---|---|---|---|---|---|---|
| 9 | 0.55 | 0.55 | 0.57 | 0.57 | 0.58 | 0.60 |
| 11 | 0.62 | 0.68 | 0.80 | 0.66 | 0.72 | 0.79 |
| 12 | 0.68 | 0.78 | 1.02 | 0.73 | 0.82 | 0.94 |
| 13 | 0.76 | 0.92 | 1.39 | 0.81 | 0.95 | 1.11 |
| 15 | 0.98 | 1.58 | 3.40 | 1.05 | 1.32 | 1.32 |

## Cause

The error grows with the code at every temperature and supply, because a higher TRIM raises the bias current and f0 together, and the slow part with low resistance carries the highest constant-gm current of the process. At 85 C and 1.6 V a second, steeper part adds to it. 0.4 V more supply brings TRIM 15 from 3.40 dB to 1.32 dB and f0 from 144.63 kHz to 159.01 kHz, so that part is the supply's headroom. The operating points of doc/notes/trim.md (section Headroom at the top of the trim), read on the schematic core at this crossing with high capacitance, show where it goes. At TRIM 15 the PMOS output cascodes lie up to 123 mV out of saturation and the unit tails keep 20 mV to 23.5 mV, where at TRIM 9 the cascodes keep 44 mV and the tails 103 mV. The error that remains at 2.0 V, 1.11 dB at TRIM 13 and 1.32 dB at TRIM 15, was not traced to a device.

## Consequence

No part that trims at 27 C takes these codes at this corner. The ss part with low resistance and low capacitance trims to TRIM 2 at 27 C and 1.8 V and keeps 0.59 dB at 1.6 V and 85 C, and the parts with high passives, which take TRIM 13 and TRIM 14, keep 0.67 dB or less there (`make trimmed-band`, datasheet section Process trim). The circuit is unchanged. The fixes named in doc/notes/trim.md apply here too, either headroom set for the current at the top of the trim or a trim on switched MIM units of C2 and C3 that keeps every current at its constant-gm value.
