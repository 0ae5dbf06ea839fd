nerve-biquad drawn core alone at code 15
.param code=15
.include $ROOT/cells/nb_core.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim.spice
.include $ROOT/benches/lines.spice
* The product's bias is part of this bench, not of the block judged, so that the core sees the current of each corner.
.include $ROOT/cells/nb_bias.spice

Vdd vdd 0 {vdd}
Xbias vdd 0 ib sleep sleepb ten0 ten1 ten2 ten3 nb_bias

* complements of the code lines, through the same series resistance
Vcodeb0 codeb0_source 0 {vdd*(1-floor(code/1)+2*floor(code/2))}
Vcodeb1 codeb1_source 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
Vcodeb2 codeb2_source 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
Vcodeb3 codeb3_source 0 {vdd*(1-floor(code/8)+2*floor(code/16))}
Rcodeb0 codeb0_source codeb0 10k
Rcodeb1 codeb1_source codeb1 10k
Rcodeb2 codeb2_source codeb2 10k
Rcodeb3 codeb3_source codeb3 10k

XCORE vdd 0 vcm iin iin ilp ihp ibp ibs iap ib code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 sleep sleepb nb_core
Iin reference input_source dc 0 ac 1

.include $ROOT/benches/ideal_error.spice
.end
