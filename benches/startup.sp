nerve-biquad bias start-up from a 10 us supply ramp
.param code=15
.include $ROOT/benches/routes.spice
.include $ROOT/cells/nb_core.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim.spice

* the blocks of nb_top, joined as there, with the bias output read through a 0 V source
* The drawn bias's devices are renumbered in its extracted netlist, so no device current can be probed.
XBIAS vdd 0 ib_bias sleep sleepb ten0 ten1 ten2 ten3 nb_bias
Vib ib_bias ib 0
XDECODE vdd 0 code0 code1 code2 code3 pd trim0 trim1 trim2 trim3 en0 en1 en2 en3 enb0 enb1 enb2 enb3 sleep sleepb ten0 ten1 ten2 ten3 tenb0 tenb1 tenb2 tenb3 nb_decode
XCORE vdd 0 vcm iin iin ilp ihp ibp ibs iap ib en0 en1 en2 en3 enb0 enb1 enb2 enb3 sleep sleepb nb_core
* VCM is held from t = 0 while VDD ramps, so the PMOS drains tied to it start forward-biased.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Iin reference input_source dc 0

.control
set num_threads=1
save vib#branch
* A 100 ns step reads the settling time to 0.1 us against its 100 us limit, and runs five times faster than 20 ns.
tran 100n 150u
let bias = vib#branch
let final = bias[length(bias) - 1]
meas tran ib_before_end find bias at=135u

* last time outside the 10% band
let outside = abs(bias - final) gt 0.1*final
let settled_us = 1e6*vecmax(outside*time)

* A dead bias sits in a band around zero, and a drifting one has no final value, so both print 1000.
if final < 100n
  echo "startup_us = 1000"
else
  let drift = abs(ib_before_end - final)/final
  if drift > 0.01
    echo "startup_us = 1000"
  else
    echo "startup_us = $&settled_us"
  end
end
let final_ua = 1e6*final
echo "ib_final_ua = $&final_ua"
.endc
.end
