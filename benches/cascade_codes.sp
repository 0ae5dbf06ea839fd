nerve-biquad cascade band edges at all 16 codes
.param code=15
.include $ROOT/benches/cascade_cells.spice
.include $ROOT/benches/cascade_fixture.spice
.include $ROOT/benches/trim.spice

XDUT vdd 0 vcm iin iout code0 code1 code2 code3 pd trim0 trim1 trim2 trim3 nb_cascade
Vdd vdd 0 {vdd}
* KLU solves the cascade's matrix about 1.5 times faster than the default, and only .noise cannot use it.
.options klu
Iin reference input_source dc 0 ac 1

.control
set num_threads=1
save vin#branch vout#branch
let supply = @vdd[dc]
set supply = "$&supply"
let edges_low = vector(16)
let edges_high = vector(16)
let measured = 0
* Code 15 runs first, because every other code is judged against its edges.
foreach code 15 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let level0 = $supply*($code - 2*floor($code/2))
  let level1 = $supply*(floor($code/2) - 2*floor($code/4))
  let level2 = $supply*(floor($code/4) - 2*floor($code/8))
  let level3 = $supply*floor($code/8)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  * Each analysis starts a plot of its own, so the centre is kept in a variable.
  let nominal = 100e3*(5 + $code)/20
  set nominal = "$&nominal"
  let sweep_start = 0.25*$nominal
  let sweep_stop = 3.5*$nominal
  ac dec 200 $&sweep_start $&sweep_stop

  * edges 3 dB below the pass band's peak
  * A failed meas keeps an earlier value, so the edges start at zero and a missing band prints nothing.
  let gain_db = db(vout#branch/vin#branch)
  let passband_low = 0.3*$nominal
  let passband_high = 3*$nominal
  meas ac peak_db max gain_db from=$&passband_low to=$&passband_high
  let level = peak_db - 3
  let edge_low = 0
  let edge_high = 0
  meas ac edge_low when gain_db=level rise=1
  meas ac edge_high when gain_db=level fall=last
  if edge_low > 0 and edge_high > edge_low
    let edges_low[$code] = edge_low
    let edges_high[$code] = edge_high
    let measured = measured + 1
    let edge_low_khz = edge_low/1e3
    let edge_high_khz = edge_high/1e3
    echo "edge_low_code{$code}_khz = $&edge_low_khz"
    echo "edge_high_code{$code}_khz = $&edge_high_khz"
  else
    echo "no band edges at code $code"
  end
end

* worst distance of either edge from (5 + code)/20 of its code-15 value
if measured = 16
  let worst = 0
  let code = 0
  while code < 15
    let ideal = (5 + code)/20
    let error_low = 100*(edges_low[code]/(ideal*edges_low[15]) - 1)
    let error_high = 100*(edges_high[code]/(ideal*edges_high[15]) - 1)
    if abs(error_low) > abs(worst)
      let worst = error_low
    end
    if abs(error_high) > abs(worst)
      let worst = error_high
    end
    let code = code + 1
  end
  let tracking = abs(worst)
  echo "cascade_tracking_pct = $&tracking"
  echo "cascade_tracking_signed_pct = $&worst"
else
  echo "edges at only $&measured of 16 codes, so no tracking figure"
end
.endc
.end
