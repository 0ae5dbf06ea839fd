nerve-biquad ac response at code 15
.param code=15
.include $ROOT/benches/routes.spice
.include $ROOT/cells/nb_core.spice
.include $ROOT/cells/nb_top.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim.spice

XDUT vdd 0 vcm iin ilp ihp ibp ibs iap code0 code1 code2 code3 pd trim0 trim1 trim2 trim3 nb_top

Vdd vdd 0 {vdd}
Iin reference input_source dc 0 ac 1

.include $ROOT/benches/ideal_error.spice
.end
