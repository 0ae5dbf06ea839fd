nerve-biquad section A alone at code 15
.param code=15 notch=0.323
.include $ROOT/cells/nb_section_a.spice
.include $ROOT/cells/nb_gm_fixed.spice
.include $ROOT/cells/nb_gm_resistor.spice
.include $ROOT/cells/nb_gm_tuned_steady.spice
.include $ROOT/cells/nb_gm_tuned_double.spice
.include $ROOT/cells/nb_mim.spice
.include $ROOT/benches/section_fixture.spice
.include $ROOT/benches/trim.spice

XDUT vdd 0 vcm iin out vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 sleep sleepb nb_section_a

* section B's output branch and route
* In the cascade A's input node carries B's output tap, whose drains and route add to the V0 pole.
Cb_output iin 0 20f

* plan: f0 over the centre 0.588, Q 3.83, notch 0.323
.include $ROOT/benches/section_measure.spice

.end
