nerve-biquad cascade wake from power-down at code 0
.param code=0
.include $ROOT/benches/cascade_cells.spice
.include $ROOT/benches/cascade_fixture.spice
.include $ROOT/benches/trim.spice

* PD is held high through the supply ramp and released at 100 us, so the wake is also a delayed start of the bias.
XDUT vdd 0 vcm iin iout code0 code1 code2 code3 pd_wake trim0 trim1 trim2 trim3 nb_cascade
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
* KLU solves the cascade's matrix about 1.5 times faster than the default, and only .noise cannot use it.
.options klu
Vpd_wake pd_wake_source 0 dc 0 pwl(0 0 10u {vdd} 100u {vdd} 100.1u 0)
Rpd_wake pd_wake_source pd_wake 10k
Iin reference input_source dc 0 sin(0 0.3u 25k 0)

.control
set num_threads=1
save vout#branch
* tone at the nominal centre of code 0 from t = 0, running through power-down as the system's excitation would
let period = 1/25e3
let step = period/160
let release = 100.1u
let stop = 600u
tran $&step $&stop 0 $&step
* The amplitude is IOUT's peak-to-peak over one period, in windows a quarter period apart, against the two
* periods that end the run. The wake time ends with the last window outside 1 dB. A reference that still
* moves by 0.2 dB, or no output at all, prints 1000.
let start = stop - 2*period
let middle = stop - period
meas tran first_high max vout#branch from=$&start to=$&middle
meas tran first_low min vout#branch from=$&start to=$&middle
meas tran last_high max vout#branch from=$&middle to=$&stop
meas tran last_low min vout#branch from=$&middle to=$&stop
let first_swing = first_high - first_low
let reference = last_high - last_low
let settled_us = 1000
if reference > 0.05u
  if abs(20*log10(first_swing/reference)) < 0.2
    let last_outside = release + period
    let windows = floor((start - release - period)/(period/4))
    let window = 0
    while window <= windows
      let from = release + window*period/4
      let to = from + period
      meas tran window_high max vout#branch from=$&from to=$&to
      meas tran window_low min vout#branch from=$&from to=$&to
      let swing = window_high - window_low
      if abs(20*log10(swing/reference)) > 1
        let last_outside = to
      end
      let window = window + 1
    end
    let settled_us = 1e6*(last_outside - release)
  end
end
echo "cascade_wake_us = $&settled_us"
.endc
.end
