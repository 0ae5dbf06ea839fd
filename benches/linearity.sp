nerve-biquad low-pass distortion against input amplitude, from a settled operating point
.param code=15
.param amplitude=0.3u
.param forced=0
.param steps=8
.include $ROOT/benches/routes.spice
.include $ROOT/cells/nb_core.spice
.include $ROOT/cells/nb_top.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim.spice

XDUT vdd 0 vcm iin ilp ihp ibp ibs iap code0 code1 code2 code3 pd trim0 trim1 trim2 trim3 nb_top
Vdd vdd 0 {vdd}
Iin reference input_source dc {forced} ac 1 sin({forced} {amplitude} 20k 0)
Vsteps step_count 0 {steps}

* unit tail
* A copy of the core's tail diode with its gate and drain held at IB carries IB/8 and draws nothing from IB.
Ediode diode_drain 0 xdut.ib 0 1
Xdiode diode_drain xdut.ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save vin#branch vlp#branch vbp#branch ediode#branch

* code from the pins
let half = @vdd[dc]/2
let code = (@vcode0[dc] gt half) + 2*(@vcode1[dc] gt half) + 4*(@vcode2[dc] gt half) + 8*(@vcode3[dc] gt half)
let source = @iin[sin]
let first = source[1]
let forced = @iin[dc]
set code = "$&code"
set first = "$&first"
set forced = "$&forced"
let forced_na = 1e9*forced
echo "forced_na = $&forced_na"

* bias and centre, nothing forced
alter @iin[dc] = 0
op
let unit_tail = -ediode#branch
let steps = @vsteps[dc]
set steps = "$&steps"
if unit_tail < 1n
  echo "no current at IB, so no tail is printed"
else
  let unit_tail_na = 1e9*unit_tail
  let gm3_tail_na = (5 + $code)*unit_tail_na
  echo "unit_tail_na = $&unit_tail_na"
  echo "gm3_tail_na = $&gm3_tail_na"
end
ac dec 400 10k 1meg
let mbp = mag(vbp#branch/vin#branch)
let f_low = 0
let f_high = 0
meas ac bp_peak max mbp
let edge = bp_peak/sqrt(2)
meas ac f_low when mbp=edge rise=1
meas ac f_high when mbp=edge fall=last
if f_low <= 0 or f_high <= f_low
  echo "no band-pass centre, so no tone"
  quit
end
let f0 = sqrt(f_low*f_high)
let q = f0/(f_high - f_low)
let tone = f0/5
let f0_khz = f0/1000
echo "f0_khz = $&f0_khz"
echo "code_pins = $code"
set f0 = "$&f0"
set q = "$&q"
set tone = "$&tone"

* ideal low-pass at the tone
let w0 = 2*pi*$f0
let s = j(2*pi*$tone)
let ideal_lp = -w0*w0/(s*s + s*w0/$q + w0*w0)
let ideal_lp_db = db(ideal_lp)
set ideal_lp_db = "$&ideal_lp_db"

* tones up or down the ladder
* Two periods settle from the operating point and the third is measured. While steps remain, the next tone is
* sqrt(2) larger below -40 dBc and sqrt(2) smaller above it, until two tones bracket -40 dBc.
* Each tran opens a new plot, so the walk keeps its state in shell variables.
set fourgridsize = 4096
alter @iin[dc] = $forced
let period = 1/$tone
let stop = 3*period
let step = period/400
set stop = "$&stop"
set step = "$&step"
set amplitude = $first
set below = 0
set above = 0
set taken = 0
set run = 0
set done = 0
dowhile $done = 0
  alter @iin[sin] = [ $forced $amplitude $tone 0 ]
  tran $step $stop 0 $step
  fourier $tone vlp#branch vin#branch
  let run = $run + 1
  set run = "$&run"
  let spectrum_lp = fourier{$run}1
  let spectrum_in = fourier{$run}2
  let row = spectrum_in[1]
  let magnitude_in = row[1]
  let row = spectrum_lp[1]
  let magnitude_lp = row[1]
  let lp_dc_na = 1e9*row[0]
  let name = floor(1e9*$amplitude + 0.5)
  set name = "$&name"
  set done = 1
  if magnitude_in < 0.5*$amplitude or magnitude_in > 2*$amplitude
    echo "input tone of $name nA not seen at the input"
  else
    let lp_error_db = 20*log10(magnitude_lp/magnitude_in) - $ideal_lp_db
    echo "lp_error_db_{$name}na = $&lp_error_db"
    echo "lp_dc_na_{$name}na = $&lp_dc_na"
    if magnitude_lp < 0.1*magnitude_in
      echo "no low-pass tone at $name nA, so no distortion is printed"
    else
      let lp_thd_dbc = 20*log10(thd{$run}1/100)
      echo "lp_thd_dbc_{$name}na = $&lp_thd_dbc"
      if $taken < $steps
        if lp_thd_dbc < -40
          set below = $amplitude
          set thd_below = "$&lp_thd_dbc"
          let next = $amplitude*sqrt(2)
        else
          set above = $amplitude
          set thd_above = "$&lp_thd_dbc"
          let next = $amplitude/sqrt(2)
        end
        if $below = 0 or $above = 0
          set amplitude = "$&next"
          let taken = $taken + 1
          set taken = "$&taken"
          set done = 0
        end
      end
    end
  end
end

* input for -40 dBc
* The interpolated input is run once more, so that its own distortion shows how good the interpolation was.
if $below > 0 and $above > 0
  let span = log10($above) - log10($below)
  let input = 10^(log10($below) + span*(-40 - $thd_below)/($thd_above - $thd_below))
  let input_40dbc_na = 1e9*input
  let below_na = 1e9*$below
  let above_na = 1e9*$above
  echo "input_40dbc_na = $&input_40dbc_na"
  echo "bracket_below_na = $&below_na"
  echo "bracket_above_na = $&above_na"
  set input = "$&input"
  alter @iin[sin] = [ $forced $input $tone 0 ]
  tran $step $stop 0 $step
  fourier $tone vlp#branch vin#branch
  let run = $run + 1
  set run = "$&run"
  let spectrum_lp = fourier{$run}1
  let row = spectrum_lp[1]
  let magnitude_lp = row[1]
  if magnitude_lp > 0.1*$input
    let check_dbc = 20*log10(thd{$run}1/100)
    echo "input_40dbc_thd_dbc = $&check_dbc"
  end
else
  if $steps > 0
    echo "-40 dBc not bracketed within $steps steps"
  end
end
.endc
.end
