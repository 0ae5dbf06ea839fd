.control
set num_threads=1
save vin#branch vbp#branch vprobe#branch
set worst = 0
set measured = 0
set f0_room = 0
echo "temperature_c f0_khz change_pct" > f0_temperature.txt
* 27 C first, then every 12.5 C
foreach temperature 27 -40 -27.5 -15 -2.5 10 22.5 35 47.5 60 72.5 85
  option temp=$temperature
  op
  let probe_ua = -1e6*vprobe#branch
  if $temperature = -40
    set probe_cold = "$&probe_ua"
  end
  if $temperature = 85
    set probe_hot = "$&probe_ua"
  end

  * centre from the band-pass edges
  ac dec 400 10k 1meg
  let mbp = mag(vbp#branch/vin#branch)
  let f0 = 0
  meas ac bp_peak max mbp
  let edge = bp_peak/sqrt(2)
  meas ac f_low when mbp=edge rise=1
  meas ac f_high when mbp=edge fall=last
  let f0 = sqrt(f_low*f_high)/1e3
  * The change is taken between the printed values, so the 27 C row is exactly zero.
  set f0_here = "$&f0"
  if $temperature = 27
    set f0_room = $f0_here
    if f0 > 0
      echo "f0_khz_room = $f0_room"
    end
  end

  * point with both centres found
  if f0 > 0
    if $f0_room > 0
      let change = 100*($f0_here/$f0_room - 1)
      echo "$temperature $f0_here $&change" >> f0_temperature.txt
      let count = $measured + 1
      set measured = "$&count"
      if abs(change) > $worst
        let deviation = abs(change)
        set worst = "$&deviation"
      end
    end
  end
end

* res_high_po moves by about 6% from -40 C to 85 C, so a smaller change means the temperature did not step.
let probe_ratio = $probe_cold/$probe_hot
echo "probe_cold_over_hot = $&probe_ratio"
if probe_ratio > 1.03
  if $measured = 12
    echo "f0_change_worst_pct = $worst"
  end
else
  echo "temperature did not step" > f0_temperature.txt
  echo "temperature did not step"
end
.endc
