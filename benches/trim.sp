nerve-biquad process trim at code 15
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
save vin#branch vbp#branch
let supply = @vdd[dc]
set supply = "$&supply"
set measured = 0
set best_code = -1
set best_f0 = 0
set best_error = 1000
set min_step = 1000
set max_step = -1000
* Alter keeps the run's mismatch, so every trim code is the same part.
foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * trim pins
  let level0 = $supply*($trim - 2*floor($trim/2))
  let level1 = $supply*(floor($trim/2) - 2*floor($trim/4))
  let level2 = $supply*(floor($trim/4) - 2*floor($trim/8))
  let level3 = $supply*floor($trim/8)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  ac dec 400 10k 1meg

  * centre from the band-pass edges
  let mbp = mag(vbp#branch/vin#branch)
  meas ac bp_peak max mbp
  let edge = bp_peak/sqrt(2)
  * A failed meas keeps an earlier value, so the edges start at zero.
  let f_low = 0
  let f_high = 0
  meas ac f_low when mbp=edge rise=1
  meas ac f_high when mbp=edge fall=last
  if f_low > 0 and f_high > f_low
    let f0 = sqrt(f_low*f_high)/1e3
    let count = $measured + 1
    set measured = "$&count"
    echo "f0_at_trim$trim = $&f0"

    * code nearest 100 kHz
    let error = abs(f0/100 - 1)*100
    if error < $best_error
      set best_error = "$&error"
      set best_code = $trim
      set best_f0 = "$&f0"
    end

    * rise from the code below
    if $trim > 0
      let step = 100*(f0/$previous - 1)
      if step < $min_step
        set min_step = "$&step"
      end
      if step > $max_step
        set max_step = "$&step"
      end
    end
    set previous = "$&f0"
  else
    echo "no band-pass edges at trim $trim"
  end
end
* Every figure needs all 16 centres, since a missing one would hide its steps.
if $measured = 16
  echo "trim_code = $best_code"
  echo "trim_f0_khz = $best_f0"
  echo "trim_f0_error_pct = $best_error"
  echo "trim_min_step_pct = $min_step"
  echo "trim_max_step_pct = $max_step"
else
  echo "only $measured of 16 trim codes measured, so no figure is printed"
end
.endc
.end
