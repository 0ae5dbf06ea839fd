nerve-biquad drift at code 15 from a fixed bench bias current
.param code=15
.include $ROOT/cells/nb_core.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim.spice

* the core and decode of nb_top, with its bias replaced by a fixed current
* The current equals the constant-gm bias output at tt and 27 C, so both benches start from the same f0.
Ibias vdd ib 0.995u
Rbias vdd ib 100meg
XDECODE vdd 0 code0 code1 code2 code3 pd trim0 trim1 trim2 trim3 en0 en1 en2 en3 enb0 enb1 enb2 enb3 sleep sleepb ten0 ten1 ten2 ten3 tenb0 tenb1 tenb2 tenb3 nb_decode
XCORE vdd 0 vcm iin iin ilp ihp ibp ibs iap ib en0 en1 en2 en3 enb0 enb1 enb2 enb3 sleep sleepb nb_core
.include $ROOT/benches/routes.spice
Vdd vdd 0 {vdd}
Iin reference input_source dc 0 ac 1

* lone resistor that shows the temperature steps
Vprobe probe 0 0.5
XRPROBE probe 0 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

.include $ROOT/benches/drift_sweep.spice
.end
