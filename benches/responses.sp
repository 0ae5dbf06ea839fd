nerve-biquad five responses at code 0 and code 15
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
set wr_singlescale
set wr_vecnames
save vin#branch vlp#branch vhp#branch vbp#branch vbs#branch vap#branch
let supply = @vdd[dc]
set supply = "$&supply"
foreach code 0 15
  * code pins
  let level0 = $supply*($code - 2*floor($code/2))
  let level1 = $supply*(floor($code/2) - 2*floor($code/4))
  let level2 = $supply*(floor($code/4) - 2*floor($code/8))
  let level3 = $supply*floor($code/8)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  ac dec 100 1k 10meg

  * outputs against the input current
  let lp_db = db(vlp#branch/vin#branch)
  let hp_db = db(vhp#branch/vin#branch)
  let bp_db = db(vbp#branch/vin#branch)
  let bs_db = db(vbs#branch/vin#branch)
  let ap_db = db(vap#branch/vin#branch)
  let lp_deg = 180/pi*cph(vlp#branch/vin#branch)
  let hp_deg = 180/pi*cph(vhp#branch/vin#branch)
  let bp_deg = 180/pi*cph(vbp#branch/vin#branch)
  let bs_deg = 180/pi*cph(vbs#branch/vin#branch)
  let ap_deg = 180/pi*cph(vap#branch/vin#branch)
  wrdata responses_code{$code}.txt lp_db hp_db bp_db bs_db ap_db lp_deg hp_deg bp_deg bs_deg ap_deg

  * centre and pass-band levels as figures
  let mbp = mag(vbp#branch/vin#branch)
  let f_low = 0
  let f_high = 0
  meas ac bp_peak max mbp
  let edge = bp_peak/sqrt(2)
  meas ac f_low when mbp=edge rise=1
  meas ac f_high when mbp=edge fall=last
  if f_low > 0 and f_high > f_low
    let bp_f0_khz = sqrt(f_low*f_high)/1e3
    let bp_peak_db = db(bp_peak)
    let lp_low_db = lp_db[0]
    let hp_high_db = hp_db[length(hp_db) - 1]
    echo "bp_f0_khz_code$code = $&bp_f0_khz"
    echo "bp_peak_db_code$code = $&bp_peak_db"
    echo "lp_1khz_db_code$code = $&lp_low_db"
    echo "hp_10mhz_db_code$code = $&hp_high_db"
  else
    * A response with no band-pass is overwritten, so that nothing plots it.
    echo "no band-pass edges at code $code" > responses_code{$code}.txt
    echo "no band-pass edges at code $code"
  end
end
.endc
.end
