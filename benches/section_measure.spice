* A section's V1 is its band-pass node, so f0 and Q come from V1's edges, and the notch is the least of OUT.
* The centre is the cascade's at the bench's code, 100 kHz at code 15.
.csparam code={code}
.csparam notch={notch}
.control
set num_threads=1
save vin#branch vout#branch v(xdut.v1)
ac dec 400 2k 2meg
let centre = 100e3*(5 + code)/20
let band = mag(v(xdut.v1)/vin#branch)
let f_low = 0
let f_high = 0
meas ac peak max band
let edge = peak/sqrt(2)
meas ac f_low when band=edge rise=1
meas ac f_high when band=edge fall=last
if f_low > 0 and f_high > f_low
  let f0 = sqrt(f_low*f_high)
  let f0_over_centre = f0/centre
  let q = f0/(f_high - f_low)
  echo "f0_over_centre = $&f0_over_centre"
  echo "q = $&q"
else
  echo "no band-pass edges on V1, so no f0 or Q is printed"
end
let gain = mag(vout#branch/vin#branch)
let gain_db = db(gain)
meas ac centre_gain_db find gain_db at=centre
echo "centre_gain_db = $&centre_gain_db"
if notch > 0
  let notch_low = centre*notch/1.5
  let notch_high = centre*notch*1.5
  meas ac notch_db min gain_db from=$&notch_low to=$&notch_high
  meas ac notch_frequency min_at gain_db from=$&notch_low to=$&notch_high
  * A least gain at either end of the window is a slope, not a notch.
  if notch_frequency > 1.01*notch_low and notch_frequency < notch_high/1.01
    let notch_over_centre = notch_frequency/centre
    let notch_depth_db = centre_gain_db - notch_db
    echo "notch_over_centre = $&notch_over_centre"
    echo "notch_depth_db = $&notch_depth_db"
  else
    echo "no notch between $&notch_low and $&notch_high Hz"
  end
end
.endc
