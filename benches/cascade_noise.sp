nerve-biquad cascade output noise at code 15
.param code=15
.include $ROOT/benches/cascade_cells.spice
.include $ROOT/benches/cascade_fixture.spice
.include $ROOT/benches/trim.spice

XDUT vdd 0 vcm iin iout code0 code1 code2 code3 pd trim0 trim1 trim2 trim3 nb_cascade
Vdd vdd 0 {vdd}
Iin reference input_source dc 0 ac 1

.control
set num_threads=1
* The load's resistance at this corner turns the noise voltage over it back into current.
let nominal = 100e3*(5 + 15)/20
let low = nominal/10
let high = nominal*10
ac lin 1 $&nominal $&nominal
let load = mag((v(out_load) - v(reference))/vout#branch)
set load_ohm = "$&load"
noise v(out_load, reference) iin dec 40 $&low $&high
setplot noise2
* The figure is an estimate from .noise and gates nothing.
let cascade_noise_na_rms = 1e9*onoise_total/$load_ohm
echo "cascade_noise_na_rms = $&cascade_noise_na_rms"
.endc
.end
