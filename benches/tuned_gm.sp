nerve-biquad tuned OTAs alone, Gm and input capacitance at one code
.param code=15
.include $ROOT/cells/nb_gm_tuned.spice
.include $ROOT/cells/nb_gm_tuned_steady.spice
.include $ROOT/benches/section_fixture.spice
.include $ROOT/benches/trim.spice

* Each OTA is driven at INN with INP at VCM and read at OP1 into the reference through a 0 V source.
XTUNED vcm tuned_in tuned_out vcm vcm vcm vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 vdd 0 nb_gm_tuned
XSTEADY vcm steady_in steady_out vcm vcm vcm vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 vdd 0 nb_gm_tuned_steady
Vtuned_in tuned_in reference dc 0 ac 1
Vsteady_in steady_in reference dc 0 ac 1
Vtuned_out tuned_out reference 0
Vsteady_out steady_out reference 0

.control
set num_threads=1
save vtuned_in#branch vsteady_in#branch vtuned_out#branch vsteady_out#branch
ac dec 10 500 200k
foreach block tuned steady
  let transconductance = 1e6*mag(v{$block}_out#branch)
  let capacitance = 1e15*imag(-v{$block}_in#branch)/(2*pi*frequency)
  meas ac gm find transconductance at=1k
  meas ac input find capacitance at=100k
  if gm > 1e-3
    echo "gm_{$block}_us = $&gm"
    echo "input_{$block}_ff = $&input"
  else
    echo "no output from $block, so no figure"
  end
end
.endc
.end
