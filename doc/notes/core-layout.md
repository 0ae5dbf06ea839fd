# Drawn core

layout/nb_core.tcl draws nb_core in Magic from the kit's device generators and writes build/layout/nb_core.gds (`make layout`). It sources one file for each kind of block: layout/nb_units.tcl (the tuned and fast pair-unit arrays with the tail reference diodes), layout/nb_ota.tcl (nb_ota and nb_ota_single with their cascode bias and degeneration resistors) and layout/nb_cap.tcl (C2 and C3 as one 4 by 8 common-centroid MIM array). The script places the blocks in two rows on either side of one horizontal channel, gives every net one met3 track in the channel, and reaches each block pin with a straight met2 drop, a met3 run to a gutter beside the block, or a jog over the block's far edge. It checks every wire it draws against the others and against the blocks before Magic sees it, and stops with the two nets named when they would touch.

| Block | Placement |
|---|---|
| fast unit array | 10 by 2 checkerboard of Gm0 and Gm1 units about a four-track spine, Gm0 over it with its DP on the spine's DP column |
| tuned unit array | two columns of 20 rows, Gm2 and Gm3 alternating row by row, a dummy row at each end, the eight tail reference diodes in the middle row, Gm2 over it with its DP on the spine's DP column |
| Gm1 and Gm3 OTAs | beside Gm0 and Gm2, with longer channel tracks |
| MIM array | C2 in columns 0, 3, 5 and 6, C3 in the others, right half turned by 180 degrees |
| series resistors | between the tuned array and the MIM array |
| ports | met3 track ends at the left edge, IIN and V0SENSE at the bottom edge under the fast array |

`signoff run signoff/core.toml` reports nb_core.area_um2 = 97,918 um² for the drawn core, without the bias and the decode, which stay schematic. The layout is not packed: the MIM array alone is 24,918 um².

## Extracted wiring

The figures are the sums of the capacitors on each net in the netlist that `signoff run signoff/core.toml` extracted (run core2 of the final layout).

| Net | Gm0 (fF) | Gm1 (fF) | Gm2 (fF) | Gm3 (fF) |
|---|---|---|---|---|
| DP | 23.4 | 35.0 | 31.3 | 41.5 |
| DN | 22.1 | 35.5 | 34.3 | 48.6 |
| sink_p | 4.8 | 10.7 | 10.7 | 10.7 |
| sink_n | 7.7 | 10.7 | 10.7 | 10.7 |
| DUMMY_P | | | 25.6 | 39.0 |
| DUMMY_N | | | 28.8 | 39.7 |

Every sink node meets the 15 fF budget. No DP or DN node does, after three floorplans.

| Floorplan | Gm0 DP, DN | Gm1 DP, DN | Gm2 DP, DN | Gm3 DP, DN |
|---|---|---|---|---|
| 1: OTAs in a row over the tuned array, fast array between | 31.4, 30.9 | 42.7, 40.7 | 34.3, 33.0 | 38.6, 39.4 |
| 2: Gm0 and Gm2 over their units with DP on the spine's column | 23.4, 21.9 | 35.8, 34.5 | 31.0, 31.5 | 39.9, 43.5 |
| 3, taken: as 2, with each integrator on its own half of the spine | 23.4, 22.1 | 35.0, 35.5 | 31.3, 34.3 | 41.5, 48.6 |

Each array holds about 15 fF on its spine and each OTA about 10 fF on its mirror gates before any channel wiring, so the budget cannot be met with one shared spine for twenty units. The lag beyond it is cancelled by the series resistors (below). V0 carries 126.8 fF on IIN and 52.7 fF on V0SENSE, V1 218.3 fF and V2 200.6 fF, and C2_TOP and C3_TOP 188.9 fF and 198.8 fF. The parasitic capacitance of each integrator node is about 2% of C, and the two differ by 0.04% of C.

## Failures met while drawing

**Coupling into the low-pass output.** The first joined core gave function_typical 1.21 dB at tt and 2.53 dB at fast_hot, all of it in the low-pass output at 10·f0, where that output is 40 dB below the input. V0 swings about 70 kV for each ampere of input, so 1 fF from V0 into an output track or into a Gm2 or Gm3 mirror node moves the low-pass output at 10·f0 by about 0.4 dB. Gm3's IIN and ILP escapes ran side by side down one gutter, and the outputs lay next to V0 in the channel. The channel now puts the static code lines between the outputs and V0, V0 leaves Gm2 and Gm3 on the side away from the low-pass output, and the gutter pitch is 1.5 um. That gave 0.65 dB at tt and 0.90 dB at fast_hot.

**Band-pass leaking into the low-pass output.** The low-pass error at 10·f0 was still -0.78 dB with -42 degrees at fast_hot. The spine of the tuned array had Gm2's and Gm3's mirror nodes on adjacent tracks (5.1 fF from GM2_DUMMY_P and 4.2 fF from GM2_DP into GM3_DP). Gm2 now takes the right half of the spine and Gm3 the left. Putting DP and DN of one OTA side by side then raised Q, because the two swing in opposite directions and their coupling counts twice (13.4 fF between GM3_DP and GM3_DN). A dummy net now stands beside each DP and DN track, which gave 0.60 dB at tt and 0.83 dB at fast_hot with Q from 1.034 to 1.047.

**Series resistor for the drawn lag.** The drawn mirror nodes carry two to three times the wiring of the schematic's estimate, so Q rose. Each attempt redrew the core and ran `signoff sim signoff/biquad.toml ac --corner tt,slow_cold,fast_hot` on the extracted netlist.

| Series resistor l (um) | bp_q tt | bp_q fast_hot | worst_error_db tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| 4 | 1.034 | 1.047 | 0.60 | 0.78 | 0.83 |
| 6, taken | 1.024 | 1.036 | 0.48 | 0.59 | 0.62 |
| 7 | 1.019 | 1.031 | 0.59 | 0.64 | 0.58 |
| 8 | 1.014 | 1.026 | 0.71 | 0.77 | 0.65 |

The first l=8 run read f0 of 237 kHz, because the script placed the resistor's contacts for l=4. The contact position now follows the length, and LVS passed at each length above.

**Bias in the core bench.** With nb_bias listed as a schematic cell of signoff/core.toml, signoff judged core_function "met on the schematic" and failed it, since an analog configuration holds every listed cell to a layout. The bias stays schematic in the product, so core.sp now includes cells/nb_bias.spice as part of the bench, which still gives the core the product's current at each corner. signoff notes the bias devices as kit devices outside the layout.

**Shorter degeneration segments.** With the OTA mirror degeneration shortened from three segments of 50 um to three of 44 um (doc/notes/trim.md), `make layout` stopped in nb_core.tcl's wire check with "metal2 of VDD at (80.905 116.6 81.405 170.89) meets IIN at (80.75 54.21 81.25 132.6)". layout/nb_ota.tcl set each OTA's width from the segment length alone, and the row of ten cascode bias tails, 55.82 um with its margins, then stood 6 um beyond the cell's right edge. The OTAs' outlines and pins moved, and a VDD gutter of the upper row met the IIN escape. The width is now the larger of the resistor block and the tail row, with the resistor centred as before, so the OTAs keep the outline and the pins of the 50 um segments and nb_core.tcl needs no change. `signoff run signoff/core.toml` then ended with SIGNOFF PASS at the same area.
