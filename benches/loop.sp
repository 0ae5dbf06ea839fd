gm0 active-resistor loop margin
.include $ROOT/cells/nb_gm_fixed.spice
.include $ROOT/cells/nb_gm_resistor.spice
.include $ROOT/cells/nb_gm_tuned.spice
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
* tail reference from the constant-gm bias, as in nb_core
Xbias vdd 0 vbn nb_bias
Xreference1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference5 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference6 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference7 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference8 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm0 broken between its inn gates and v0
Xgm0 cm inn v0 cm vbn vdd 0 nb_gm_resistor
Vinject inn v0 dc 0 ac 0
Iinject 0 inn dc 0 ac 0
* loads of v0
Xgm1 v0 cm cm cm cm cm cm vbn vdd 0 nb_gm_fixed
Xgm2 cm cm cm cm v0 cm cm vbn vdd vdd vdd vdd 0 0 0 0 vdd 0 nb_gm_tuned
Xgm3 cm cm cm cm v0 cm cm vbn vdd vdd vdd vdd 0 0 0 0 vdd 0 nb_gm_tuned
Rsource v0 cm 10meg
Cwire v0 0 50f
.control
set num_threads=1
save v0 inn Vinject#branch
op
* voltage injection
alter @Vinject[acmag]=1
ac dec 50 1e3 1e9
let voltage_gain = -v(v0)/v(inn)
* current injection
alter @Vinject[acmag]=0
alter @Iinject[acmag]=1
ac dec 50 1e3 1e9
let current_gain = i(Vinject)/(1 - i(Vinject))
* Middlebrook's combination of the two injections
let loop_gain = (ac1.voltage_gain*current_gain - 1)/(ac1.voltage_gain + current_gain + 2)
let loop_magnitude = mag(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
let crossover = 0
meas ac crossover when loop_magnitude=1 fall=1
if crossover > 0
  meas ac crossover_phase find loop_phase at=crossover
  let phase_margin = 180 + crossover_phase
  let crossover_mhz = crossover/1e6
  let dc_gain = loop_magnitude[0]
  echo "crossover_mhz = $&crossover_mhz"
  echo "loop_dc_gain = $&dc_gain"
  echo "phase_margin_deg = $&phase_margin"
else
  echo "no unity-gain crossing between 1 kHz and 1 GHz"
end
.endc
.end
