.control
set num_threads=1
save vin#branch vlp#branch vhp#branch vbp#branch vbs#branch vap#branch
ac dec 400 1k 10meg

* responses against the input current
let hlp = vlp#branch/vin#branch
let hhp = vhp#branch/vin#branch
let hbp = vbp#branch/vin#branch
let hbs = vbs#branch/vin#branch
let hap = vap#branch/vin#branch

* centre and quality from the band-pass edges
let mbp = mag(hbp)
meas ac bp_peak max mbp
let edge = bp_peak/sqrt(2)
* A failed meas keeps an earlier value, so the edges start at zero and a missing band-pass prints nothing.
let f_low = 0
let f_high = 0
meas ac f_low when mbp=edge rise=1
meas ac f_high when mbp=edge fall=last
if f_low > 0 and f_high > f_low
  let f0 = sqrt(f_low*f_high)
  let q = f0/(f_high-f_low)

  * ideal biquad at the measured centre and quality
  let w0 = 2*pi*f0
  let s = j(2*pi*real(frequency))
  let den = s*s + s*w0/q + w0*w0
  let rlp = hlp/(-w0*w0/den)
  let rhp = hhp/(-s*s/den)
  let rbp = hbp/(s*w0/q/den)
  let rbs = hbs/((s*s + w0*w0)/den)
  let rap = hap/((s*s - s*w0/q + w0*w0)/den)

  * worst magnitude and phase error over the five outputs
  let worst = 0
  let worst_phase = 0
  * The band-stop notch at f0 is left out, and phase is judged at f0/2, f0 and 2 f0 only.
  foreach ratio 0.1 0.5 1 2 10
    let fx = f0*$ratio
    foreach output rlp rhp rbp rbs rap
      let at_notch = 0
      if $output eq rbs
        if $ratio eq 1
          let at_notch = 1
        end
      end
      if at_notch = 0
        let mag_x = db($output)
        let ph_x = 180/pi*ph($output)
        meas ac error_db find mag_x at=fx
        meas ac error_deg find ph_x at=fx
        echo "point $output $ratio $&error_db $&error_deg"
        if abs(error_db) > worst
          let worst = abs(error_db)
        end
        if $ratio ne 0.1
          if $ratio ne 10
            if abs(error_deg) > worst_phase
              let worst_phase = abs(error_deg)
            end
          end
        end
      end
    end
  end

  let bp_f0_khz = f0/1e3
  echo "bp_f0_khz = $&bp_f0_khz"
  echo "bp_q = $&q"
  echo "worst_error_db = $&worst"
  echo "worst_phase_error_deg = $&worst_phase"
else
  echo "no band-pass edges, so no figure is printed"
end
.endc
