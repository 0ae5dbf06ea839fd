nerve-biquad wake from power-down at code 0, after a held start and after a short pulse
.param code=0
.include $ROOT/benches/routes.spice
.include $ROOT/cells/nb_core.spice
.include $ROOT/cells/nb_top.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim.spice

* PD is held high through the supply ramp and released at 100 us, so the first wake is also a delayed
* start of the bias. A 5 us pulse follows at 400 us while the filter runs.
XDUT vdd 0 vcm iin ilp ihp ibp ibs iap code0 code1 code2 code3 pd_wake trim0 trim1 trim2 trim3 nb_top
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vpd_wake pd_wake_source 0 dc 0 pwl(0 0 10u {vdd} 100u {vdd} 100.1u 0 400u 0 400.1u {vdd} 405u {vdd} 405.1u 0)
Rpd_wake pd_wake_source pd_wake 10k
Iin reference input_source dc 0 ac 1 sin(0 0.3u 25k 0)

.control
set num_threads=1
save vin#branch vbp#branch

* centre at code 0, running
ac dec 400 2k 500k
let f0 = 0
let mbp = mag(vbp#branch/vin#branch)
meas ac bp_peak max mbp
let edge = bp_peak/sqrt(2)
meas ac f_low when mbp=edge rise=1
meas ac f_high when mbp=edge fall=last
let f0 = sqrt(f_low*f_high)
if f0 = 0
  echo "no band-pass centre, so no tone"
  quit
end
set f0 = "$&f0"

* tone at f0 from t = 0, running through power-down as the system's excitation would
alter @iin[sin] = [ 0 0.3u $f0 0 ]
let period = 1/$f0
let step = period/160
set period = "$&period"
tran $&step 705u 0 $&step
let period = $period

* Each event's amplitude is the band-pass peak-to-peak over one period, in windows a quarter period apart,
* against two periods that end where the next event starts. The wake time ends with the last window
* outside 1 dB. A reference that still moves by 0.2 dB, or no output at all, prints 1000.
foreach event 1 2
  if $event = 1
    let release = 100.1u
    let reference_end = 400u
  else
    let release = 405.1u
    let reference_end = 705u
  end
  let start = reference_end - 2*period
  let middle = reference_end - period
  meas tran first_high max vbp#branch from=$&start to=$&middle
  meas tran first_low min vbp#branch from=$&start to=$&middle
  meas tran last_high max vbp#branch from=$&middle to=$&reference_end
  meas tran last_low min vbp#branch from=$&middle to=$&reference_end
  let first_swing = first_high - first_low
  let reference = last_high - last_low
  let settled_us = 1000
  if reference > 0.1u
    if abs(20*log10(first_swing/reference)) < 0.2
      let last_outside = release + period
      let windows = floor((start - release - period)/(period/4))
      let window = 0
      while window <= windows
        let from = release + window*period/4
        let to = from + period
        meas tran window_high max vbp#branch from=$&from to=$&to
        meas tran window_low min vbp#branch from=$&from to=$&to
        let swing = window_high - window_low
        if abs(20*log10(swing/reference)) > 1
          let last_outside = to
        end
        let window = window + 1
      end
      let settled_us = 1e6*(last_outside - release)
    end
  end
  if $event = 1
    echo "wake_us = $&settled_us"
  else
    echo "wake_pulse_us = $&settled_us"
  end
end
.endc
.end
