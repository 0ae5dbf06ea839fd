nerve-biquad output noise at code 15
.param code=15
.include $ROOT/cells/nb_wires.spice
.include $ROOT/cells/nb_core.spice
.include $ROOT/cells/nb_top.spice
.include $ROOT/benches/fixture.spice

XDUT vdd 0 vcm iin ilp ihp ibp ibs iap code0 code1 code2 code3 nb_top
Vdd vdd 0 {vdd}
Iin reference input_source dc 0 ac 1

.control
set num_threads=1
noise v(lp_load, reference) iin dec 20 1k 1meg
setplot noise2
* The figure is an estimate from .noise over the 10 kOhm nominal load, and gates nothing.
let lp_noise_na_rms = 1e9*onoise_total/10e3
echo "lp_noise_na_rms = $&lp_noise_na_rms"
.endc
.end
