nerve-biquad dc current that gm3 must cancel at v0, code 0
* Every input and output of the four transconductors sits at VCM, and each output that sets the DC state is read through its own source.
* At DC, V1 moves until gm1's copy into it is zero and V2 until gm2's copy into it is zero, so
* gm3 must supply o0 - (gm0/gm1) o1 + o2p + o2n + o3n into V0, each term the output current into VCM.
.include $ROOT/cells/nb_unit.spice
.include $ROOT/cells/nb_unit_fast.spice
.include $ROOT/cells/nb_cascode_bias.spice
.include $ROOT/cells/nb_ota.spice
.include $ROOT/cells/nb_ota_single.spice
.include $ROOT/cells/nb_gm_fixed.spice
.include $ROOT/cells/nb_gm_resistor.spice
.include $ROOT/cells/nb_gm_tuned.spice
Vdd vdd 0 {vdd}
.include $ROOT/benches/trim.spice
.include $ROOT/benches/lines.spice
Vcm cm 0 {vcm}
Ven enable_high 0 {vdd}

* tail reference from the constant-gm bias, as in nb_core
Xbias vdd 0 vbn sleep sleepb ten0 ten1 ten2 ten3 nb_bias
Xreference1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference5 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference6 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference7 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference8 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* transconductors at code 0
Xgm0 cm cm o0 cm vbn vdd 0 nb_gm_resistor
Xgm1 cm cm cm cm o1 cm cm vbn vdd 0 nb_gm_fixed
Xgm2 cm cm o2p cm o2n cm cm vbn 0 0 0 0 enable_high enable_high enable_high enable_high vdd 0 nb_gm_tuned
Xgm3 cm cm cm cm o3n cm cm vbn 0 0 0 0 enable_high enable_high enable_high enable_high vdd 0 nb_gm_tuned
Vo0 o0 cm 0
Vo1 o1 cm 0
Vo2p o2p cm 0
Vo2n o2n cm 0
Vo3n o3n cm 0

.control
set num_threads=1
save Vo0#branch Vo1#branch Vo2p#branch Vo2n#branch Vo3n#branch vdd xgm3.dp xgm3.xota.sink_p xgm0.dp xgm3.xota.load_p_source
op
let need = i(Vo0) - i(Vo1) + i(Vo2p) + i(Vo2n) + i(Vo3n)
let need_na = 1e9*need
echo "code0_need_na = $&need_na"
let gm0_na = 1e9*i(Vo0)
let gm1_na = -1e9*i(Vo1)
let gm2_na = 1e9*(i(Vo2p) + i(Vo2n))
let gm3_na = 1e9*i(Vo3n)
echo "gm0_share_na = $&gm0_na"
echo "gm1_share_na = $&gm1_na"
echo "gm2_share_na = $&gm2_na"
echo "gm3_share_na = $&gm3_na"
let load_drop = v(vdd) - v(xgm3.dp)
let gm0_load_drop = v(vdd) - v(xgm0.dp)
let sink_v = v(xgm3.xota.sink_p)
let degeneration = v(vdd) - v(xgm3.xota.load_p_source)
echo "degeneration_v = $&degeneration"
echo "load_drop_v = $&load_drop"
echo "gm0_load_drop_v = $&gm0_load_drop"
echo "sink_v = $&sink_v"
.endc
.end
