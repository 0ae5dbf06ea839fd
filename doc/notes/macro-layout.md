# Drawn macro

layout/nb_top.tcl sources the scripts of nb_core, nb_bias and nb_decode, draws the three cells in one Magic session, places them as subcells of nb_top and writes build/layout/nb_top.gds and its LEF abstract build/layout/nb_top.lef (`make layout`). The core stays where its own script draws it. The bias and the decode lie side by side under the MIM array, whose bottom plate (met3 on VSS) covers them, and neither uses any layer above met2. Their lines rise on met2 through the gap between the MIM units' bottom plate edge and the routing channel, and the core's port tracks of EN0 to EN3, ENB0 to ENB3, SLEEP, SLEEPB, IB, VDD and VSS run on along the channel to meet them. The four trim lines take channel tracks that are free beyond the core's own wires. The script checks every wire it adds against the core's wires and blocks, and steps the bias and the decode to the right until none of their lines meets a wire of the core.

| Pin | Edge | Layer |
|---|---|---|
| VCM, ILP, IHP, IBP, IBS, IAP | left, at the core's port tracks | met3 |
| VDD, VSS | left, 2 um wide, VSS at the bottom corner | met3 |
| IIN | bottom, between two VSS shapes, joined to V0SENSE under the core | met3 |
| CODE0 to CODE3, PD, TRIM0 to TRIM3 | bottom, under the decode | met3 |

A VSS rail runs along the bottom edge from the left corner to the shield on the left of IIN, and a met2 strap under the pin joins the shield on its right.

## Floorplans

top_area is 60,000 um² at most. `signoff run signoff/top.toml` reports nb_top.area_um2 = 103,602 um² (483.3 um by 214.4 um) for the taken floorplan.

| Floorplan | Area (um²) | Run |
|---|---|---|
| 1: bias and decode in a column left of the core, the bias under the port tracks and the decode over them, turned | 141,980 (644.2 um by 220.4 um) | layout/nb_top.tcl of commit 5786cff with the drawn bias and decode, LEF size only, no DRC or LVS |
| 2, taken: bias and decode under the MIM array, the port tracks run on to them | 103,602 | `signoff run signoff/top.toml`, DRC, LVS and LEF passed |
| 3: Gm1 moved from the left of Gm0 to the far right of the OTA row, and the lower row moved 50 um to the left | 91,379 (426.3 um by 214.4 um) | layout/nb_core.tcl and layout/nb_top.tcl of commit 6833083, `signoff run signoff/top.toml --only drc,lvs,lef` and `signoff run signoff/core.toml --only drc,lvs` passed |

The lower row of unit arrays, series resistors and MIM array sets the core's width, and floorplan 3 starts that row at the left edge. It was drawn and checked, and not taken. Gm1's units lie in the fast array at the left, so its DP and DN tracks run 230 um along the channel instead of 70 um. `signoff extract signoff/core.toml nb_core` on commit 6833083 gives 61.3 fF on Gm1's DP and 56.5 fF on its DN, against 35.3 fF and 35.8 fF in floorplan 2, while every other DP and DN node stays within 0.3 fF. That would add about 25 fF to a mirror node that already misses the 15 fF wiring budget, for 12% less area that is still 52% over 60,000 um². The MIM array turned to 4 columns of 8 units beside the OTA row was also considered. It comes to about 90,000 um² as well, and the bias, 158 um wide, does not fit under a 112 um array.

The macro cannot come near 60,000 um² while the core keeps its floorplan. The core's bounding box alone is 98,872 um² for about 45,000 um² of cells, and the bias and the decode now add nothing to it. The unit arrays and the OTAs carry their buses on met3, so the MIM array, whose bottom plate is met3, cannot sit over them as the plan foresees. Reaching the budget needs those buses moved to met2 and below and the core floorplanned again, with core.toml and every row rerun. top_area stays in signoff/pending with its figure.

## Route loads

nb_top loses nb_top_wires, the ideal capacitors that LVS of the drawn macro cannot match. The benches that join the extracted blocks through the schematic nb_top load each output with its route instead (benches/routes.spice): the output's capacitance in the extracted nb_top less that in the extracted nb_core, from `signoff sim signoff/top.toml top --corner tt --out build/top/tt` and `signoff extract signoff/core.toml nb_core`.

| Net | Extracted nb_top (fF) | Extracted nb_core (fF) | Route (fF) |
|---|---|---|---|
| ILP | 60.9 | 55.6 | 5.3 |
| IHP | 28.6 | 27.3 | 1.3 |
| IBP | 43.4 | 41.4 | 2.1 |
| IBS | 74.1 | 72.0 | 2.1 |
| IAP | 87.1 | 76.9 | 10.2 |
| IIN with V0SENSE | 166.0 | 161.0 (134.2 and 52.7, less twice their 13.0 of coupling) | 5.0 |

The old estimates were 200 fF on each output. Each code, trim and power-down pin carries about 3.4 fF.

## Input pin

IIN is V0, the node that the Gm0 loop and the band-pass read, so what the chip adds at the pin counts. The top bench loads IIN with 0.3 pF, the largest capacitance that the datasheet allows. Inside the macro the largest coupling from IIN into an output is 4.5 fF into IBS, and 0.30 to 0.38 fF into each of the others, all in the core's own channel and gutters. The macro's own routes add none.

| Capacitance on IIN (pF) | bp_q tt | bp_q slow_cold | bp_q fast_hot | top_function worst (dB), l=132 | the same, l=150 |
|---|---|---|---|---|---|
| 0 | 1.022 | 1.031 | 1.035 | 0.60 | 0.63 |
| 0.3 | 1.031 | 1.042 | 1.046 | 0.76 | 0.79 |
| 0.6 | 1.041 | 1.053 | 1.058 | 0.93 | 0.96 |
| 1.0 | 1.055 | 1.071 | 1.076 | 1.30 | 1.26 |
| 1.4 | 1.072 | 1.092 | 1.097 | 2.44 | 2.41 |

Runs: `signoff sim signoff/top.toml top --corner tt,slow_cold,fast_hot --at cin=1e-18,0.3p,0.6p,1p,1.4p -j 2 --out build/top/cin132` on commit 2614147, with the mirror degeneration of l=132, and the same earlier in the assembly with `--out build/top/cin`, with l=150. Q is that of the l=132 run.

## Wiring budget

The macro keeps the core's floorplan and lays the bias and the decode under the MIM array, away from every mirror node, so this floorplan is the fourth attempt at the 15 fF budget. The figures are the sums of the capacitors on each net in `signoff extract signoff/core.toml nb_core` on commit 910d1ea, with the mirror degeneration of l=132.

| Net | Gm0 (fF) | Gm1 (fF) | Gm2 (fF) | Gm3 (fF) |
|---|---|---|---|---|
| DP | 23.7 | 35.3 | 31.5 | 41.7 |
| DN | 22.4 | 35.8 | 34.5 | 48.8 |
| sink_p | 4.8 | 10.7 | 10.7 | 10.7 |
| sink_n | 7.7 | 10.8 | 10.8 | 10.8 |

Every sink node meets 15 fF and no DP or DN node does, as in the three floorplans of doc/notes/core-layout.md. The figures that the budget protects are the function rows' margins, which signoff measures on the extracted blocks: function_typical 0.48 dB, core_function at most 0.59 dB and top_function at most 0.76 dB against 1 dB, each with at least 0.2 dB to spare (README, Results). No bench reads the mirror poles on the extracted core. By hand, the schematic's tuned DP pole of 23.4 MHz on about 58 fF falls to about 13 MHz with Gm3's 48.8 fF of wiring before the series resistor cancels the lag, so the 20 MHz pole of the budget is not shown on the drawn core, and wiring_budget stays in signoff/pending with its figure.

## Failures met while assembling

**The decode fault no longer reached its row.** fault_decode, fault_bias_startup, fault_trim and fault_wake patched the schematics of nb_decode and nb_bias. Once biquad.toml holds both blocks to their layouts, a schematic patch alone is an LVS mismatch and the simulated netlist keeps the correct circuit, so no row could fail. Each patch now makes the same change in the layout script (a pin label, a gate net or a drain net) and rebuilds the layout, so LVS matches and the row must catch the bug, as fault_model_figure already did for the core.

**A fault that its own build refused.** The first run of fault_top_layout found its build stopping before Magic wrote the GDS, which signoff counts as no catch. The script then put the decode at a fixed place with the bias beside it, and with the drawn bias (158 um wide) the two did not fit under the MIM array. The product's own checks had passed on a GDS drawn before that script. The blocks now step along from the array's left edge until their lines clear the core's wires, and the fault fails LVS as intended.
