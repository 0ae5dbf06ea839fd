nerve-biquad supply current in power-down, with and without the input tone
.param code=15
.include $ROOT/benches/routes.spice
.include $ROOT/cells/nb_core.spice
.include $ROOT/cells/nb_top.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim.spice

* PD rises with the supply, so the part is never powered up.
XDUT vdd 0 vcm iin ilp ihp ibp ibs iap code0 code1 code2 code3 pd_held trim0 trim1 trim2 trim3 nb_top
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vpd_held pd_held_source 0 dc {vdd} pwl(0 0 10u {vdd})
Rpd_held pd_held_source pd_held 10k
Iin reference input_source dc 0 sin(0 0.3u 20k 0)

.control
set num_threads=1
save vdd#branch vlp#branch vhp#branch vbp#branch vbs#branch vap#branch iin
foreach run 1 2
  set tone = on
  if $run = 2
    set tone = off
    alter @iin[sin] = [ 0 0 20k 0 ]
  end
  tran 0.2u 200u 0 0.2u

  * supply current over two tone periods after the ramp
  meas tran supply_a avg vdd#branch from=100u to=200u
  let standby_ua = -1e6*supply_a
  echo "standby_ua = $&standby_ua"
  echo "standby_ua_tone_$tone = $&standby_ua"

  * largest output current
  foreach output lp hp bp bs ap
    meas tran high max v{$output}#branch from=100u to=200u
    meas tran low min v{$output}#branch from=100u to=200u
    let output_na = 1e9*max(abs(high), abs(low))
    echo "standby_{$output}_na_tone_$tone = $&output_na"
  end

  * V0 held at VCM by the input clamp
  meas tran v0_low min v(iin) from=100u to=200u
  meas tran v0_high max v(iin) from=100u to=200u
  echo "standby_v0_min_tone_$tone = $&v0_low"
  echo "standby_v0_max_tone_$tone = $&v0_high"
end
.endc
.end
