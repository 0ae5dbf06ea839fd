nerve-biquad output noise at code 15
.param code=15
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
noise v(lp_load, reference) iin dec 20 1k 1meg

* densities at 10 kHz and 100 kHz, points 20 and 40 of the sweep
setplot noise1
if abs(frequency[20] - 10e3) < 1 and abs(frequency[40] - 100e3) < 1
  let lp_density_pa_10khz = 1e12*onoise_spectrum[20]/10e3
  let lp_density_pa_100khz = 1e12*onoise_spectrum[40]/10e3
  echo "lp_density_pa_10khz = $&lp_density_pa_10khz"
  echo "lp_density_pa_100khz = $&lp_density_pa_100khz"
end

setplot noise2
* The figure is an estimate from .noise over the 10 kOhm nominal load, and gates nothing.
let lp_noise_na_rms = 1e9*onoise_total/10e3
echo "lp_noise_na_rms = $&lp_noise_na_rms"
.endc
.end
