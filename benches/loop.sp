gm0 active-resistor loop margin
.param code=15
.include $ROOT/cells/nb_core.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim.spice
.include $ROOT/benches/lines.spice

Vdd vdd 0 {vdd}
Xbias vdd 0 ib sleep sleepb ten0 ten1 ten2 ten3 nb_bias

* code 15 through series resistance
Venable enable_source 0 {vdd}
Renable enable_source enable 10k
Rdisable disable 0 10k

* The loop is broken between V0SENSE, Gm0's inverting gates, and V0 outside the core, so Gm0's drawn poles stay in it.
XCORE vdd 0 vcm iin v0sense ilp ihp ibp ibs iap ib enable enable enable enable disable disable disable disable sleep sleepb nb_core
Vinject v0sense iin dc 0 ac 0
Iinject 0 v0sense dc 0 ac 0

.control
set num_threads=1
save iin v0sense Vinject#branch
op
* voltage injection
alter @Vinject[acmag]=1
ac dec 50 1e3 1e9
let voltage_gain = -v(iin)/v(v0sense)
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
  * The two integrators turn the phase by a whole turn below f0, so it is wrapped into one turn below zero.
  let wrapped_phase = crossover_phase - 360*floor((crossover_phase + 360)/360)
  let phase_margin = 180 + wrapped_phase
  let crossover_mhz = crossover/1e6
  echo "crossover_mhz = $&crossover_mhz"
  echo "phase_margin_deg = $&phase_margin"
else
  echo "no unity-gain crossing between 1 kHz and 1 GHz"
end
.endc
.end
