nerve-biquad low-pass gain at 1 Hz and code 0
* Code 0 has the lowest integrator gain, so the output mirror errors show least diluted there.
.param code=0
.include $ROOT/benches/routes.spice
.include $ROOT/cells/nb_core.spice
.include $ROOT/cells/nb_top.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim.spice

XDUT vdd 0 vcm iin ilp ihp ibp ibs iap code0 code1 code2 code3 pd trim0 trim1 trim2 trim3 nb_top
Vdd vdd 0 {vdd}
Iin reference input_source dc 0 ac 1

.control
set num_threads=1
save vin#branch vlp#branch
ac lin 1 1 1
let gain = db(vlp#branch/vin#branch)
echo "lp_dc_gain_db = $&gain"
.endc
.end
