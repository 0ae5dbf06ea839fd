nerve-biquad cascade response at one code against the plan's elliptic band-pass
.param code=15
.include $ROOT/benches/cascade_cells.spice
.include $ROOT/benches/cascade_fixture.spice
.include $ROOT/benches/trim.spice
.include $ROOT/benches/elliptic_plan.spice

XDUT vdd 0 vcm iin iout code0 code1 code2 code3 pd trim0 trim1 trim2 trim3 nb_cascade
Vdd vdd 0 {vdd}
* KLU solves the cascade's matrix about 1.5 times faster than the default, and only .noise cannot use it.
.options klu
Iin reference input_source dc 0 ac 1

.include $ROOT/benches/cascade_response.spice
.end
