nerve-biquad drawn bias alone from a 10 us supply ramp
.include $ROOT/cells/nb_bias.spice
.include $ROOT/benches/trim.spice

Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
* nb_bias has no VCM pin, so VCM only keeps the macro's start-up conditions here, held from t = 0.
Vcm vcm 0 {vcm}

* the decode's lines follow the ramping supply, SLEEP low and TEN at the default trim
Vsleep sleep 0 0
Esleepb sleepb 0 vdd 0 1
Eten0 ten0 0 vdd 0 {floor(trim/1)-2*floor(trim/2)}
Eten1 ten1 0 vdd 0 {floor(trim/2)-2*floor(trim/4)}
Eten2 ten2 0 vdd 0 {floor(trim/4)-2*floor(trim/8)}
Eten3 ten3 0 vdd 0 {floor(trim/8)-2*floor(trim/16)}

Xbias vdd 0 ib sleep sleepb ten0 ten1 ten2 ten3 nb_bias

* load as the core's tail reference diode, eight unit tails in parallel
Vsense ib load 0
XTAIL1 load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL2 load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL3 load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL4 load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL5 load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL6 load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL7 load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL8 load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
