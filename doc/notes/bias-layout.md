# Drawn bias

layout/nb_bias.tcl draws nb_bias in Magic from the kit's device generators and writes build/layout/nb_bias.gds (`make layout`). It draws everything flat in the one cell nb_bias, so the only subcells are the kit's generated devices. It uses li, met1 and met2 only, so that met3 of the macro may pass over it. Sourced with the global variable `::assembling` set, it draws the cell and returns, and `nb_bias_pins` gives the pins.

The cell is 158.46 um wide and 61.6 um tall, 9,761 um² (nb_bias.area_um2 of `signoff run signoff/bias.toml`), with its lower-left corner at the origin. That is above the 8,000 um² aimed at. The pair array alone is 158 um wide, because each pair device is 20 um long, and the devices above it fill the same width.

## Floorplan

| Structure | Placement |
|---|---|
| pair array | 7 columns by 18 rows of the pair device (nfet_01v8_lvt w 0.42 l 20), the outer columns and the top and bottom rows dummies, the 80 copies of M1 and M2 in the middle 5 by 16 |
| M1 in the array | one copy in each row of five, row 15 - r mirroring row r through the centre, so M1 and M2 share their centroid |
| gaps | 2 um between columns, each with a substrate tap down its middle; neighbouring columns face drain to drain and source to source, so each gap carries one net on met2 over its tap |
| M1 drains and dummies | M1's drain joins its own gate in li, and its source reaches the tap in li; every dummy has its gate, drain and source on the taps in li |
| middle channel | met1 tracks for degeneration, pmos_gate, nmos_gate and VSS between the array and the row above |
| upper row, left to right | XM5, XM4 and XM3 stacked, the eight pull-up devices stacked as a zigzag, the six start-up and power-down devices in a row, the resistor chain, the four trim switches |
| resistor chain | one generated array of 32 res_high_po segments (w 1.41, l 16.3) side by side, 30 joined in a serpentine and a dummy at each end shorted to VSS; the trim taps chain_15, chain_23, chain_27 and chain_29 all fall on the top joins |
| top channel | met1 tracks for every port and for startup_gate and the trim taps, with the pins above them |

Every met2 riser, pin and channel track is checked against the others as it is drawn, and the script stops with both nets named when two would touch.

## Pins

Each pin is a labelled met2 rectangle touching the top edge at y = 61.6 um, 1 um tall.

| Port | x1 (um) | x2 (um) |
|---|---|---|
| VDD | 2.0 | 3.0 |
| VSS | 4.0 | 5.0 |
| IB | 6.0 | 6.5 |
| SLEEP | 7.5 | 8.0 |
| SLEEPB | 9.0 | 9.5 |
| TEN0 | 10.5 | 11.0 |
| TEN1 | 12.0 | 12.5 |
| TEN2 | 13.5 | 14.0 |
| TEN3 | 15.0 | 15.5 |

## Results

`signoff run signoff/bias.toml` (run of commit 2948146, report in build/signoff/bias) ends with SIGNOFF PASS: no DRC violation in either deck, LVS matches 131 devices and 9 ports (the 46 shorted dummy devices and the two dummy segments are dropped), and the extraction holds 653.8 fF of wiring. The bench (benches/bias.sp) drives the extracted bias alone into eight unit tails as the reference diode, from a 10 us supply ramp, with the decode's lines following the supply, SLEEP low and TEN at the default trim 9.

| Corner | startup_us | IB at 150 us (uA) |
|---|---|---|
| tt | 9.99 | 0.993 |
| slow_cold | 11.11 | 1.083 |
| fast_hot | 9.35 | 0.880 |

These are the values of that run. `signoff sim signoff/bias.toml bias --corner tt --out build/bias/tt1` and `--corner slow_cold,fast_hot -j 2 --out build/bias/corners1` gave the same three figures on the layout before its last shift of the bottom rail. The schematic start-up figures of doc/notes/bias-startup.md (10.5, 11.4 and 9.8 us) are from a different load, the macro's stand-in diode.

## Failures met while drawing

**A gap with two nets.** The first plan gave each gap one track for the left column and one for the right, and one row can hold an M1 and an M2 side by side whose stubs would cross in met1. Facing neighbouring columns drain to drain and source to source, tying M1's drain to its gate in li, and taking M1's source to the tap in li leaves each gap one met2 net, pmos_gate or degeneration.

**A riser across the array's.** The script stopped because the drain riser of XOFF_PMOS (pmos_gate) met the gate riser of the third array column (nmos_gate) in the middle channel. The row of switches moved 1 um to the right.

**Unused gate pads.** Both DRC decks found 4 met1 shapes below the minimum area (0.083 um²), the trim switches' lower gate pads, which the generator draws 0.29 um by 0.23 um and which nothing else joins. The script widens each of them downwards.

## Open

The sources of the 16 M1 copies reach VSS through the li of the tap strips and the substrate, and the extraction is capacitance only, so that drop is not in the simulated figures. No planted fault aims at the drawn bias yet; the start-up fault of signoff/biquad.toml plants into the schematic.
