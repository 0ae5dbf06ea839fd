nerve-biquad low-pass distortion and tone response from power-up at code 15
.param code=15
.include $ROOT/benches/routes.spice
.include $ROOT/cells/nb_core.spice
.include $ROOT/cells/nb_top.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim.spice

XDUT vdd 0 vcm iin ilp ihp ibp ibs iap code0 code1 code2 code3 pd trim0 trim1 trim2 trim3 nb_top
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Iin reference input_source dc 0 ac 1 sin(0 0.3u 20k 60u)

.control
set num_threads=1
save vin#branch vlp#branch vhp#branch vbp#branch vbs#branch vap#branch

* centre and quality at the supply's final value
ac dec 400 10k 1meg
let f0 = 0
let mbp = mag(vbp#branch/vin#branch)
meas ac bp_peak max mbp
let edge = bp_peak/sqrt(2)
meas ac f_low when mbp=edge rise=1
meas ac f_high when mbp=edge fall=last
let f0 = sqrt(f_low*f_high)
let q = f0/(f_high-f_low)
let tone = f0/5
if f0 = 0
  echo "no band-pass centre, so no tone"
  quit
end
set f0 = "$&f0"
set q = "$&q"
set tone = "$&tone"

* tone from 60 us, after the ramp and the bias start-up, for eight periods
alter @iin[sin] = [ 0 0.3u $tone 60u ]
let stop = 60e-6 + 8/tone
let step = 1/(tone*400)
tran $&step $&stop 0 $&step
set fourgridsize = 4096
fourier $tone vlp#branch vhp#branch vbp#branch vbs#branch vap#branch vin#branch
* A missing low-pass output leaves only the charge of its route, whose distortion means nothing.
let row = fourier11[1]
let magnitude_lp = row[1]
let row = fourier16[1]
let floor_lp = 0.01*row[1]
if magnitude_lp > floor_lp
  let lp_thd_dbc = 20*log10(thd11/100)
  echo "lp_thd_dbc = $&lp_thd_dbc"
else
  echo "no low-pass tone, so no distortion figure"
end

* outputs at the tone against the ideal biquad
let w0 = 2*pi*$f0
let s = j(2*pi*$tone)
let den = s*s + s*w0/$q + w0*w0
let ideal_lp = -w0*w0/den
let ideal_hp = -s*s/den
let ideal_bp = s*w0/$q/den
let ideal_bs = (s*s + w0*w0)/den
let ideal_ap = (s*s - s*w0/$q + w0*w0)/den
let spectrum_lp = fourier11
let spectrum_hp = fourier12
let spectrum_bp = fourier13
let spectrum_bs = fourier14
let spectrum_ap = fourier15
let spectrum_in = fourier16
let row = spectrum_in[1]
let magnitude_in = row[1]
let row = spectrum_in[2]
let phase_in = row[1]
set worst = 0
set worst_phase = 0
foreach output lp hp bp bs ap
  let spectrum = spectrum_$output
  let row = spectrum[1]
  let magnitude_out = row[1]
  let row = spectrum[2]
  let phase_out = row[1]
  let ideal = ideal_$output
  let error_db = 20*log10(magnitude_out/magnitude_in) - db(ideal)
  let error_deg = phase_out - phase_in - 180/pi*ph(ideal)
  let error_deg = error_deg - 360*floor((error_deg + 180)/360)
  echo "error_db_$output = $&error_db"
  echo "error_deg_$output = $&error_deg"
  if abs(error_db) > $worst
    let worst_db = abs(error_db)
    set worst = "$&worst_db"
  end
  if abs(error_deg) > $worst_phase
    let worst_deg = abs(error_deg)
    set worst_phase = "$&worst_deg"
  end
end
echo "worst_error_db = $worst"
echo "worst_phase_error_deg = $worst_phase"
.endc
.end
