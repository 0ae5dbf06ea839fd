# Bias mirror matching

The PMOS mirror (XM3, XM4 and the output XM5) sets the ratio K seen by the multiplier and the copy of M1's branch current into IB. Each device is pfet_01v8_lvt w=4 l=20 (W/L = 0.2, an overdrive near 0.35 V, 80 square microns).

## What failed

The first cut used w=2 l=10, with the same W/L and a quarter of the area. Ten mismatch samples at tt gave an IB sigma of 0.027 uA (2.7%), from the output copy's offset against XM3 and from the K error that XM3 against XM4 makes. pfet_01v8_lvt matches poorly (10.9 mV·um).

## Fix

w=4 l=20 halves the offset. With the same ten samples IB's sigma is 0.015 uA (1.5%), and the gm of one pair device has a sigma of 0.0145 uS, most of which is that device's own offset. The nominal figures moved by less than 0.1%. The larger gate area adds about 1.4 pF to the PMOS gate node, and the start-up stays near 11 us.

## What was run

The development bias deck with `signoff sim --samples 10 -j 3` at tt and `--schematic`, once for each size.
