# OTA output resistance and the PMOS cascodes

Each nb_ota output is a pfet_01v8_lvt mirror (w=1.05 l=1.4) under a pfet_01v8_lvt cascode (w=4 l=1), against an nfet_01v8 mirror (w=0.55 l=2.3) under an nfet_01v8_lvt self-cascode (w=1 l=0.5). The PMOS cascode gates share one bias node. A pfet_01v8_lvt diode (w=0.42 l=1.25) sets that node, fed by one NMOS copy of each diode current, so it carries the whole tail current and no differential signal. The diode's length leaves 0.04 V to 0.12 V of spare drain voltage on the PMOS mirrors over the corners.

## What failed

The first cut used self-cascodes on both sides, with the cascode's gate tied to the mirror's gate. The NMOS side works, because an nfet_01v8 mirror has a threshold about 0.1 V above its lvt cascode. The PMOS side has no lower-threshold device than pfet_01v8_lvt, so the mirror's drain voltage is only the difference of two similar gate-source voltages, and the mirror sat at or below its saturation voltage. The output resistance of one output at code 15 fell short of the 15 MOhm that a Gm·Rout of 200 needs.

| PMOS output | tt (MOhm) | slow_cold (MOhm) | fast_hot (MOhm) | ss, 1.6 V, 85 C, res low (MOhm) |
|---|---|---|---|---|
| self-cascode, w=0.84 l=1.35 under w=1.2 l=0.35 | 17.0 | 11.6 | 23.5 | 7.7 |
| the same, cascode body tied to its source, w=2 l=0.5 | 18.8 | 13.0 | 24.2 | 10.1 |
| the same, cascode w=3 l=0.75 | 20.6 | 15.1 | 24.7 | 12.6 |
| cascode on the bias node (final sizes) | 46.7 | 38.8 | 54.7 | 24.4 |

These figures use a constant-gm bias stand-in set for 0.81 uA at tt. With the stand-in set for about 1.0 uA at tt, which is what nb_bias delivers, the final OTA gives 39.8, 32.9, 46.9 and 16.9 MOhm, and Gm·Rout at code 15 is 531, 521, 546 and 240.

## Cost

The bias branch draws one more tail current from the supply, about 2.5 uA in each OTA at 1.0 uA of IB, and adds one NMOS self-cascode to each NMOS diode node. The PMOS cascode gates load only the quiet bias node.

## What was run

Block decks outside the project hold nb_ota with 20 nb_unit (or 10 nb_unit_fast) at the top level, so that DP can take an injected test current. The constant-gm bias is stood in for by a beta multiplier of the pair device (N1 = 16, K = 4) on one res_high_po with an ideal current mirror. Each was run with `signoff sim` at tt, slow_cold and fast_hot (`-j 3`) and at slow_cold with `--at temp=85`. Output resistance is the inverse of the AC current into OP1 for 1 V at 100 Hz.

The mirror sizes above were later changed for the low-pass offset at code 0, as described in offset-code0.md.
