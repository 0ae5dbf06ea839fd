nerve-biquad drawn macro at code 15, driven only at its pins
.param code=15
* the largest capacitance that the datasheet allows on IIN
.param cin=0.3p
.include $ROOT/cells/nb_top.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim.spice

XDUT vdd 0 vcm iin ilp ihp ibp ibs iap code0 code1 code2 code3 pd trim0 trim1 trim2 trim3 nb_top
Cin iin 0 {cin}

Vdd vdd 0 {vdd}
Iin reference input_source dc 0 ac 1

.include $ROOT/benches/ideal_error.spice
.end
