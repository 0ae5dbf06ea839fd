* The measured band is judged about its own centre, the geometric mean of its 3 dB edges, so that the rows
* judge the shape and the trim judges the tuning. The ideal sits at the code's nominal centre, 100 kHz at code 15.
.csparam code={code}
.control
set num_threads=1
save vin#branch vout#branch
let nominal = 100e3*(5 + code)/20
let sweep_start = 0.02*nominal
let sweep_stop = 30*nominal
ac dec 400 $&sweep_start $&sweep_stop
let gain_db = db(vout#branch/vin#branch)

* ideal response from the plan
let valid = 1
foreach value plan_b_f0 plan_b_q plan_a_f0 plan_a_q plan_a_zero plan_c_f0 plan_c_q plan_c_zero
  if $value <= 0
    let valid = 0
  end
end
if valid = 0
  echo "the plan's poles and zeros are not all positive, so no figure is printed"
  quit
end
let s = j(2*pi*real(frequency))/(2*pi*nominal)
let ideal_b = s*plan_b_f0/plan_b_q/(s*s + s*plan_b_f0/plan_b_q + plan_b_f0*plan_b_f0)
let ideal_a = (s*s + plan_a_zero*plan_a_zero)/(s*s + s*plan_a_f0/plan_a_q + plan_a_f0*plan_a_f0)
let ideal_c = (s*s + plan_c_zero*plan_c_zero)/(s*s + s*plan_c_f0/plan_c_q + plan_c_f0*plan_c_f0)
let ideal_raw_db = db(ideal_b*ideal_a*ideal_c)
meas ac ideal_centre_db find ideal_raw_db at=$&nominal
let ideal_db = ideal_raw_db - ideal_centre_db
let at_third = nominal/3
let at_band_low = 0.6*nominal
let at_band_high = 1.67*nominal
let at_harmonic = 3*nominal
meas ac ideal_db_third find ideal_db at=$&at_third
meas ac ideal_db_band_low find ideal_db at=$&at_band_low
meas ac ideal_db_band_high find ideal_db at=$&at_band_high
meas ac ideal_db_harmonic find ideal_db at=$&at_harmonic
echo "ideal_db_third = $&ideal_db_third"
echo "ideal_db_band_low = $&ideal_db_band_low"
echo "ideal_db_band_high = $&ideal_db_band_high"
echo "ideal_db_harmonic = $&ideal_db_harmonic"

* the band's edges and centre
let centre = 0
let passband_low = 0.3*nominal
let passband_high = 3*nominal
meas ac peak_db max gain_db from=$&passband_low to=$&passband_high
* The cascade's centre gain is about 0 dB, so a band 40 dB below it is no output at all.
if peak_db < -40
  echo "no output in the pass band, so no figure of the measured band is printed"
  quit
end
let level = peak_db - 3
let edge_low = 0
let edge_high = 0
meas ac edge_low when gain_db=level rise=1
meas ac edge_high when gain_db=level fall=last
if edge_low > 0 and edge_high > edge_low
  let centre = sqrt(edge_low*edge_high)
end
if centre = 0
  echo "no band edges, so no figure of the measured band is printed"
  quit
end
let centre_over_nominal = centre/nominal
let edge_low_khz = edge_low/1e3
let edge_high_khz = edge_high/1e3
echo "cascade_edge_low_khz = $&edge_low_khz"
echo "cascade_edge_high_khz = $&edge_high_khz"
echo "cascade_centre_over_nominal = $&centre_over_nominal"

* gain, ripple, stop band and third harmonic about the measured centre
meas ac centre_gain_db find gain_db at=$&centre
let band_low = 0.6*centre
let band_high = 1.67*centre
meas ac band_max max gain_db from=$&band_low to=$&band_high
meas ac band_min min gain_db from=$&band_low to=$&band_high
* The band's ends lie between sweep points on the steepest part of the response, so they are read exactly.
meas ac band_low_db find gain_db at=$&band_low
meas ac band_high_db find gain_db at=$&band_high
let ripple_db = max(band_max, max(band_low_db, band_high_db)) - min(band_min, min(band_low_db, band_high_db))
let stop_low_from = 0.05*centre
let stop_low_to = 0.323*centre
let stop_high_from = 3.1*centre
let stop_high_to = 20*centre
meas ac stop_low_max max gain_db from=$&stop_low_from to=$&stop_low_to
meas ac stop_high_max max gain_db from=$&stop_high_from to=$&stop_high_to
let stopband_db = centre_gain_db - max(stop_low_max, stop_high_max)
let third = 3*centre
meas ac third_db find gain_db at=$&third
let harmonic_db = centre_gain_db - third_db
echo "cascade_gain_db = $&centre_gain_db"
echo "cascade_ripple_db = $&ripple_db"
echo "cascade_stopband_db = $&stopband_db"
echo "cascade_harmonic_db = $&harmonic_db"

* against the ideal at the nominal centre
let nominal_low = 0.6*nominal
let nominal_high = 1.67*nominal
let error_db = abs(gain_db - centre_gain_db - ideal_db)
meas ac worst_error_db max error_db from=$&nominal_low to=$&nominal_high
echo "cascade_error_db = $&worst_error_db"
.endc
