# OTA overdrive where the bias current peaks

The constant-gm current is highest at ss, 1.6 V, 85 C with a low resistor, where mobility is lowest. A stand-in beta multiplier set for 0.81 uA at tt gives 1.24 uA there (1.53 times), 0.93 uA at slow_cold and 0.69 uA at fast_hot. The final PMOS mirror (pfet_01v8_lvt w=1.05 l=1.4, W/L 0.75) has an overdrive of 0.27 V at tt and 0.35 V at that crossing, and 0.39 V when IB is 1.0 uA at tt.

## What failed

The first PMOS mirror was w=0.55 l=1.8 (W/L 0.31), sized for 0.42 V of overdrive at tt with a fixed bench current. At the crossing its overdrive reached 0.57 V, the mirror left saturation, and the DP node's pole fell from 21 MHz at tt to 3.5 MHz. The tuned OTA then lagged 2.4° at 100 kHz at code 15 and 3.5° at code 0, and one output's resistance was 10.2 MOhm.

## Fix

The mirror's W/L went to 0.75 at about the same gate area, which lowers the overdrive by a third and raises the mirror's gm more than its capacitance. The NMOS mirror went from W/L 0.14 to 0.24 for the same reason. At the crossing the DP pole is now 33.7 MHz (36.8 MHz at 1.0 uA of IB), the sink pole 30.2 MHz (33.0 MHz), and the overdrives are 0.35 V and 0.33 V (0.39 V and 0.37 V).

## What was run

The block decks and bias stand-in of ota-pmos-output-resistance.md, with `signoff sim --corner slow_cold --at temp=85`.

The mirrors were later resized for the low-pass offset at code 0, as described in offset-code0.md. The overdrives at this crossing are now 0.40 V (pmos) and 0.39 V (nmos).
