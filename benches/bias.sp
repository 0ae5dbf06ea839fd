nerve-biquad drawn bias alone from a 10 us supply ramp
.include $ROOT/cells/nb_bias.spice
.include $ROOT/benches/trim.spice
.include $ROOT/benches/bias_load.spice

Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
* nb_bias has no VCM pin, so VCM only keeps the macro's start-up conditions here, held from t = 0.
Vcm vcm 0 {vcm}

* the decode's lines follow the ramping supply, SLEEP low and TEN at the default trim
Xlines vdd 0 sleep sleepb ten0 ten1 ten2 ten3 running_lines trim={trim}

Xbias vdd 0 ib sleep sleepb ten0 ten1 ten2 ten3 nb_bias

* load as the core's tail reference diode
Vsense ib load 0
Xload load 0 tail_reference

.control
set num_threads=1
save i(Vsense)
tran 20n 150u
let bias = i(Vsense)
let final = bias[length(bias) - 1]
meas tran ib_before_end find i(Vsense) at=135u

* last time outside the 10% band
let outside = abs(bias - final) gt 0.1*abs(final)
let settled_us = 1e6*vecmax(outside*time)

* A dead or reversed bias has no final value to settle to, and a drifting one has not settled,
* so neither prints a start-up time.
if final < 100n
  echo "bias: output current $&final A at 150 us, no start-up"
else
  let drift = abs(ib_before_end - final)/final
  if drift > 0.01
    echo "bias: output current still drifts by $&drift between 135 us and 150 us"
  else
    echo "startup_us = $&settled_us"
  end
end
let final_ua = 1e6*final
echo "ib_final_ua = $&final_ua"
.endc
.end
