.control
set num_threads=1
save vin#branch vbp#branch vprobe#branch
set worst = 0
set measured = 0
foreach temperature 27 -40 85
  option temp=$temperature
  set label = room
  if $temperature = -40
    set label = cold
  end
  if $temperature = 85
    set label = hot
  end
  op
  let probe_ua = -1e6*vprobe#branch
  echo "probe_ua_$label = $&probe_ua"
  if $temperature = -40
    set probe_cold = "$&probe_ua"
  end
  if $temperature = 85
    set probe_hot = "$&probe_ua"
  end
  ac dec 400 10k 1meg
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
  echo "f0_khz_$label = $&f0"
  if $temperature = 27
    set f0_room = "$&f0"
  else
    let deviation = abs(100*(f0/$f0_room - 1))
    if deviation > $worst
      set worst = "$&deviation"
    end
  end
end

* res_high_po moves by about 6% from -40 C to 85 C, so a smaller change means the temperature did not step.
let probe_ratio = $probe_cold/$probe_hot
echo "probe_cold_over_hot = $&probe_ratio"
if probe_ratio > 1.03
  if $measured = 3
    echo "f0_drift_pct = $worst"
  end
else
  echo "temperature did not step"
end
.endc
