# Drawn decode

layout/nb_decode.tcl draws nb_decode in Magic from the kit's device generators and writes build/layout/nb_decode.gds (`make layout`). Sourced by another script while the global variable ::assembling exists, it only draws the cell, and nb_decode_pins returns its pins as {net layer x1 y1 x2 y2} in um from the cell's lower-left corner. The cell uses li, met1 and met2 only, so met3 of the macro may pass over it, and it creates no cell of its own apart from nb_decode.

## Floorplan

The cell is one row of 18 inverter columns at a pitch of 2.46 um, nine pairs in the order of the pins: CODE0 to CODE3, PD, TRIM0 to TRIM3. Each column holds the NMOS (w 0.42, l 0.5) under the PMOS (w 0.84, l 0.5), each generated with its own guard ring, and the wells of neighbouring columns abut. In each pair the left inverter takes the input and drives the complement line (ENB, SLEEPB, TENB), and the right one drives the true line (EN, SLEEP, TEN).

| Structure | Drawing |
|---|---|
| VSS | met1 rail over the bottom bars of the NMOS guard rings, joined to them by mcon, with the sources joined to their rings in li |
| VDD | met1 rail over the top bars of the PMOS guard rings, likewise |
| gates | met1 strip from the NMOS top gate pad to the PMOS bottom gate pad |
| drains | met1 strip 0.14 um right of the inner gate pads, with a stub to a via onto the output's met2 column |
| inputs | met2 from the bottom edge to the left NMOS's bottom gate pad |
| complement to true inverter | met2 jumper above the VDD rail from the complement column to the right PMOS's top gate pad |
| outputs | one met2 column for each line, from the drains to the top edge |
| rail pins | met2 columns 1 um wide, VSS at the left end from the VSS rail and VDD at the right end from the VDD rail |

The cell is 47.02 um wide and 8.50 um high, 399.67 um² (nb_decode.area_um2 of `signoff run signoff/decode.toml`). Every pin is a labelled met2 rectangle 1 um deep at the cell's edge.

| Pin | Edge | x1 to x2 (um) |
|---|---|---|
| CODE0, CODE1, CODE2, CODE3 | bottom | 2.35 to 2.85, 7.27 to 7.77, 12.19 to 12.69, 17.11 to 17.61 |
| PD | bottom | 22.03 to 22.53 |
| TRIM0, TRIM1, TRIM2, TRIM3 | bottom | 26.95 to 27.45, 31.87 to 32.37, 36.79 to 37.29, 41.71 to 42.21 |
| VSS | top | 0.00 to 1.00 |
| ENB0, EN0, ENB1, EN1 | top | 3.15 to 3.65, 5.61 to 6.11, 8.07 to 8.57, 10.53 to 11.03 |
| ENB2, EN2, ENB3, EN3 | top | 12.99 to 13.49, 15.45 to 15.95, 17.91 to 18.41, 20.37 to 20.87 |
| SLEEPB, SLEEP | top | 22.83 to 23.33, 25.29 to 25.79 |
| TENB0, TEN0, TENB1, TEN1 | top | 27.75 to 28.25, 30.21 to 30.71, 32.67 to 33.17, 35.13 to 35.63 |
| TENB2, TEN2, TENB3, TEN3 | top | 37.59 to 38.09, 40.05 to 40.55, 42.51 to 43.01, 44.97 to 45.47 |
| VDD | top | 46.02 to 47.02 |

Bottom pins span y 0 to 1 um and top pins y 7.5 to 8.5 um.

## Results

`signoff run signoff/decode.toml` ended with SIGNOFF PASS: zero DRC errors in both decks, an LVS match, 64.4 fF of extracted wiring (nb_decode.wiring_fF) and decode_levels met at every corner. The worst level below is the largest distance of any output from the rail that its inputs select, 1 us after each of the 512 input steps, on the extracted decode with the loads of the macro (benches/decode.sp).

| Corner | worst_level_mv | Run |
|---|---|---|
| tt | 0.071 | `signoff sim signoff/decode.toml decode --corner tt --out build/decode/first` |
| slow_cold | 0.432 | `signoff sim signoff/decode.toml decode --corner slow_cold,fast_hot -j 2 --out build/decode/corners` |
| fast_hot | 0.023 | the same run |

The signoff run gave the same 0.432 mV at slow_cold as its worst. The bench's line loads are the kit devices that each line drives in cells/nb_core.spice and cells/nb_bias.spice, with 100 fF of wiring on each line until the macro's routes are extracted. TENB drives nothing in nb_bias and carries only that wiring.

The planted fault tests/faults/decode_sleep_pins.patch exchanges the SLEEP and SLEEPB pins, and LVS refuses it (`signoff run signoff/decode.toml --only faults`).

## Failures met while drawing

**Met2 notch at the complement pins.** The first drawing put the jumper from each complement column to its true inverter at y 7.3 um, 0.05 um under the widened pin of the same net. The notch between them gave 9 KLayout and 27 Magic met2 spacing errors (m2.2). The jumper now runs at y 7.0 um, 0.35 um under the pins.

**Line names in the bench's loop.** ngspice did not substitute `v(true{$bit})` inside the control loop and reported every vector as missing ("vector input{0} is not available"), which voided the run. `v(true$bit)` works.
