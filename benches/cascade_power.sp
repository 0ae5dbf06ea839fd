nerve-biquad cascade supply power at code 15
.param code=15
.include $ROOT/benches/cascade_cells.spice
.include $ROOT/benches/cascade_fixture.spice
.include $ROOT/benches/trim.spice

XDUT vdd 0 vcm iin iout code0 code1 code2 code3 pd trim0 trim1 trim2 trim3 nb_cascade
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
* KLU solves the cascade's matrix about 1.5 times faster than the default, and only .noise cannot use it.
.options klu
Iin reference input_source dc 0

.control
set num_threads=1
save vdd#branch
tran 0.1u 100u 0 0.5u
meas tran supply_a avg vdd#branch from=80u to=100u
let power_uw = -1e6*supply_a*@vdd[dc]
echo "cascade_power_uw = $&power_uw"
.endc
.end
