nerve-biquad dc current into v0 that gm3 can cancel at code 0
* The range is the forced input current at which the low-pass gain at 1 Hz has moved 0.5 dB from its value at zero current.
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
save vin#branch vlp#branch
ac lin 1 1 1
let start_magnitude = mag(vlp#branch/vin#branch)
if start_magnitude < 0.1
  echo "no low-pass output at code 0, so no range is printed"
else
  let start = db(vlp#branch/vin#branch)
  echo "code0_gain_db = $&start"
  set start_db = "$&start"

  * Each ac run opens a new plot, so the search keeps its state in shell variables.
  foreach direction 1 -1
    set found = 1500
    foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60
      let forced = $direction*25e-9*$step
      alter @Iin[dc] = $&forced
      ac lin 1 1 1
      let moved = abs(db(vlp#branch/vin#branch) - $start_db)
      if moved > 0.5
        let last_good = 25*($step - 1)
        set found = "$&last_good"
        break
      end
    end
    if $direction > 0
      echo "code0_range_source_na = $found"
    else
      echo "code0_range_sink_na = $found"
    end
  end
end
.endc
.end
