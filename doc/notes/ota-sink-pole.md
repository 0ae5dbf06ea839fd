# OTA sink node pole

Each NMOS diode node of nb_ota carries four NMOS mirror gates (the diode, two outputs and the cascode bias copy) and their four self-cascode gates. With the final nfet_01v8 mirror (w=0.55 l=2.3) and nfet_01v8_lvt self-cascode (w=1 l=0.5), its pole is at least 24.6 MHz at every corner. The lowest is in Gm0 and Gm1 at fast_hot.

## What failed

To improve the match of the two output copies, the NMOS mirror was first enlarged to w=0.6 l=3 under a w=2 l=0.5 self-cascode, with the PMOS mirror then at w=0.95 l=1.55. The cascode bias branch had just added a fourth device pair to the node, and the sink pole at fast_hot fell to 20.2 MHz, on the 20 MHz floor.

## Fix

The PMOS mirror dominates the output mismatch, so the NMOS mirror went back to about the earlier area at a higher W/L (w=0.55 l=2.3), and the self-cascode shrank to w=1 l=0.5. The ratio of the two inverted outputs of a tuned OTA at code 15 has a sigma of 0.156 dB at tt and 0.204 dB at slow_cold over 40 mismatch samples (0.192 dB with the w=0.6 l=3 mirror).

| NMOS mirror and self-cascode | sink pole at fast_hot (MHz) | ratio sigma at slow_cold (dB) |
|---|---|---|
| w=0.42 l=2.1, w=2 l=0.5 | 29.8 | 0.227 |
| w=0.6 l=3, w=2 l=0.5 | 20.2 | 0.192 |
| w=0.55 l=2.3, w=1 l=0.5 (final) | 25.0 | 0.204 |

## What was run

The block decks of ota-pmos-output-resistance.md, and a deck printing the ON2/ON1 and OP2/OP1 gain ratios at 10 Hz from a fixed 0.8 uA bench current, with `signoff sim --samples 40 -j 3`.

The mirrors were later resized for the low-pass offset at code 0, as described in offset-code0.md.
