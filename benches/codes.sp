nerve-biquad centre frequency at all 16 codes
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
save vin#branch vbp#branch
let supply = @vdd[dc]
set supply = "$&supply"
set min_step = 1000
set measured = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * code pins
  let level0 = $supply*($code - 2*floor($code/2))
  let level1 = $supply*(floor($code/2) - 2*floor($code/4))
  let level2 = $supply*(floor($code/4) - 2*floor($code/8))
  let level3 = $supply*floor($code/8)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  ac dec 400 2k 2meg

  * centre from the band-pass edges
  let mbp = mag(vbp#branch/vin#branch)
  let f0 = 0
  meas ac bp_peak max mbp
  let edge = bp_peak/sqrt(2)
  meas ac f_low when mbp=edge rise=1
  meas ac f_high when mbp=edge fall=last
  let f0 = sqrt(f_low*f_high)/1e3
  if f0 > 0
    let count = $measured + 1
    set measured = "$&count"
  end
  echo "f0_at_code$code = $&f0"

  * smallest step between neighbours
  if $code = 0
    if f0 > 0
      echo "f0_code0_khz = $&f0"
    end
  else
    let step = 100*(f0/$previous - 1)
    if step < $min_step
      set min_step = "$&step"
    end
  end
  if $code = 15
    if f0 > 0
      echo "f0_code15_khz = $&f0"
    end
  end
  set previous = "$&f0"
end
* A code whose edges were not found leaves the count short, and then no step is printed.
if $measured = 16
  echo "f0_min_step_pct = $min_step"
end
.endc
.end
