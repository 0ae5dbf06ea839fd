nerve-biquad cascade distortion at the centre, and each integrator's swing against its tail
.param code=15
.include $ROOT/benches/cascade_cells.spice
.include $ROOT/benches/cascade_fixture.spice
.include $ROOT/benches/bias_load.spice
.include $ROOT/benches/trim.spice

XDUT vdd 0 vcm iin iout code0 code1 code2 code3 pd trim0 trim1 trim2 trim3 nb_cascade
Vdd vdd 0 {vdd}
* KLU solves the cascade's matrix about 1.5 times faster than the default, and only .noise cannot use it.
.options klu
Iin reference input_source dc 0 ac 1 sin(0 0.3u 100k 0)

* replica unit for the pair's gm over its tail
* A bias of its own at the same trim gives the unit the cascade's tail current without touching the cascade.
XREPLICA_BIAS vdd 0 replica_vbn replica_sleep replica_sleepb replica_ten0 replica_ten1 replica_ten2 replica_ten3 nb_bias
XREPLICA_LINES vdd 0 replica_sleep replica_sleepb replica_ten0 replica_ten1 replica_ten2 replica_ten3 running_lines trim={trim}
XREPLICA_TAIL replica_vbn 0 tail_reference
XREPLICA replica_inp vcm replica_dp replica_dn replica_drain replica_drain vcm replica_vbn vdd 0 0 nb_unit
Vreplica_in replica_inp vcm dc 0 ac 1
Vreplica_dp replica_drain replica_dp 0
Vreplica_dn replica_drain replica_dn 0
Vreplica_drain replica_drain 0 1.2

.control
set num_threads=1
save vin#branch vout#branch vreplica_dp#branch vreplica_dn#branch v(vcm)
+ v(xdut.xb.v1) v(xdut.xb.v2) v(xdut.xa.v1) v(xdut.xa.v2) v(xdut.xc.v1) v(xdut.xc.v2)
let supply = @vdd[dc]
set supply = "$&supply"

* the replica's tail and gm
* Each analysis starts a plot of its own, so what later analyses need is kept in variables.
op
let replica_tail = vreplica_dp#branch + vreplica_dn#branch
if replica_tail <= 0
  echo "the replica unit carries no tail current, so no swing is printed"
  quit
end
set replica_tail = "$&replica_tail"

* The n-th fourier command names its results fouriern1, fouriern2 and thdn1.
foreach code 15 0
  if $code = 15
    set run = 1
  else
    set run = 2
  end
  let level0 = $supply*($code - 2*floor($code/2))
  let level1 = $supply*(floor($code/2) - 2*floor($code/4))
  let level2 = $supply*(floor($code/4) - 2*floor($code/8))
  let level3 = $supply*floor($code/8)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  let nominal = 100e3*(5 + $code)/20
  set nominal = "$&nominal"

  * swing of each integrator's pair for the 0.3 uA tone from 0.1 to 10 times the centre
  * The steered share of a tail is gm times the pair's input over the tail, the same for every unit of an OTA.
  let sweep_start = nominal/10
  let sweep_stop = nominal*10
  set sweep_start = "$&sweep_start"
  ac dec 100 $sweep_start $&sweep_stop
  let replica_current = mag(vreplica_dp#branch - vreplica_dn#branch)
  meas ac replica_gm find replica_current at=$sweep_start
  let gm_over_tail = replica_gm/$replica_tail
  foreach section b a c
    foreach node v1 v2
      let swing = 0.3e-6*mag((v(xdut.x{$section}.{$node}) - v(vcm))/vin#branch)
      meas ac peak_swing max swing
      let share_pct = 100*peak_swing*gm_over_tail
      echo "swing_{$section}_{$node}_code{$code}_pct = $&share_pct"
    end
  end

  * distortion at the centre, after six time constants of the slowest section's ringing
  * What is left of the ringing sets a floor near -80 dBc on the ideal stand-in.
  alter @iin[sin] = [ 0 0.3u $nominal 0 ]
  let period = 1/$nominal
  let settle = 6*2*3.83/(2*pi*0.588*$nominal)
  let stop = settle + 2*period
  let step = period/100
  tran $&step $&stop $&settle $&step
  set fourgridsize = 4096
  fourier $nominal vout#branch vin#branch
  let spectrum_out = fourier{$run}1
  let spectrum_in = fourier{$run}2
  let row = spectrum_out[1]
  let magnitude_out = row[1]
  let row = spectrum_in[1]
  let magnitude_in = row[1]
  * A missing output leaves only noise, whose distortion means nothing.
  if magnitude_out > 0.01*magnitude_in
    let thd_dbc = 20*log10(thd{$run}1/100)
    if $code = 15
      echo "cascade_thd_dbc = $&thd_dbc"
    else
      echo "cascade_thd_code0_dbc = $&thd_dbc"
    end
  else
    echo "no output tone at code $code, so no distortion figure"
  end
end
.endc
.end
