# Bias start-up

The start-up branch holds a sense node, startup_gate, with a weak pull-up of eight pfet_01v8_lvt (w=0.42 l=20) in series with their gates at VSS. XSENSE (nfet_01v8_lvt w=4 l=1, gate on M1's gate) pulls the node down. While M1 carries no current, the node rises, and XINJECT (nfet_01v8 w=0.42 l=1) pulls the PMOS gate low, which drives current into M1. Once M1's gate is up, XSENSE holds the node within 3 mV of VSS and XINJECT is off. The branch keeps sensing, so it restarts the multiplier whenever M1's gate falls.

The pull-up's current flows from VDD through XSENSE to VSS and never enters the multiplier. It costs supply current but does not move gm. The off current that moves gm is XINJECT's leakage into the PMOS gate node, which adds to M2's branch.

## Results

The start-up bench (benches/startup.sp) ramps VDD from 0 V in 10 us and loads IB with the stand-in diode. startup_us is the time from the start of the ramp after which IB stays within 10% of its value at 150 us.

| Condition | startup_us | IB (uA) | XINJECT off current (pA) | Off current against IB | Pull-up current (uA) |
|---|---|---|---|---|---|
| tt | 10.5 | 0.995 | 0.084 | 8e-8 | 0.141 |
| slow_cold | 11.4 | 1.089 | 0.0002 | 1e-10 | 0.080 |
| fast_hot | 9.8 | 0.881 | 3.44 | 3.9e-6 | 0.213 |
| fast_hot at 1.6 V | 11.6 | 0.845 | 3.14 | 3.7e-6 | 0.114 |
| slow_cold at 85 C | 13.1 | 1.514 | 1.32 | 8.7e-7 | 0.072 |

Six mismatch samples give startup_us from 11.37 to 11.47 us at slow_cold and from 9.79 to 9.95 us at fast_hot.

## What failed

The first pull-up had four devices in series. It drew 0.29 uA at tt and 0.43 uA at fast_hot, about 9% and 14% of the block's supply current. Eight devices in series halve that, and the start-up stays near 11 us.

With XINJECT's gate tied to VSS in a copy of the cell, the multiplier stays at zero at tt, slow_cold and fast_hot (IB below 3 nA at 150 us), and the bench prints startup_us = 1000. So the branch is needed, and the bench fails clearly on a dead bias. The bench also prints 1000 when IB still drifts by more than 1% between 135 us and 150 us.

## What was run

`signoff sim` on the start-up bench at tt, slow_cold and fast_hot, at fast_hot with `--at vdd=1.6`, and at slow_cold with `--at temp=85`. The off currents come from a development deck that reads the drain currents of XINJECT and XSENSE after the same ramp, with `--schematic`.
