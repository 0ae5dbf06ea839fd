nerve-biquad supply rejection at code 15
.param code=15
.include $ROOT/benches/routes.spice
.include $ROOT/cells/nb_core.spice
.include $ROOT/cells/nb_top.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim.spice

XDUT vdd 0 vcm iin ilp ihp ibp ibs iap code0 code1 code2 code3 pd trim0 trim1 trim2 trim3 nb_top
Vdd vdd 0 dc {vdd} ac 0
Iin reference input_source dc 0 ac 1

.control
set num_threads=1
save vin#branch vlp#branch vhp#branch vbp#branch

* centre from the band-pass edges
ac dec 200 2k 1meg
let mbp = mag(vbp#branch/vin#branch)
meas ac bp_peak max mbp
let edge = bp_peak/sqrt(2)
* A failed meas keeps an earlier value, so the edges start at zero and a missing band-pass prints nothing.
let f_low = 0
let f_high = 0
meas ac f_low when mbp=edge rise=1
meas ac f_high when mbp=edge fall=last
if f_low = 0 or f_high <= f_low
  echo "no band-pass centre"
  quit
end
let f0 = sqrt(f_low*f_high)
set f0 = "$&f0"

* one volt of ripple on VDD and no input
alter @iin[acmag] = 0
alter @vdd[acmag] = 1

* Each figure is the output current in uA for 1 V of ripple, read through the output's 0 V source.
ac lin 1 1k 1k
let supply_lp_ua_per_v = 1e6*mag(vlp#branch)
echo "supply_lp_1khz_ua_per_v = $&supply_lp_ua_per_v"
ac lin 1 $f0 $f0
let supply_bp_ua_per_v = 1e6*mag(vbp#branch)
echo "supply_bp_f0_ua_per_v = $&supply_bp_ua_per_v"
ac lin 1 1meg 1meg
let supply_hp_ua_per_v = 1e6*mag(vhp#branch)
echo "supply_hp_1mhz_ua_per_v = $&supply_hp_ua_per_v"
.endc
.end
