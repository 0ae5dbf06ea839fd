* The extracted core at its operating point, with V0, V0SENSE, V1 and V2 held at VCM
* by 0 V sources. Each source in turn carries 1 V of AC, and the currents of all four give
* the admittance of each node with its wiring, gate and MIM capacitance.
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/trim.spice
Vdd vdd 0 {vdd}
Xbias vdd 0 ib sleep sleepb ten0 ten1 ten2 ten3 nb_bias
XDECODE vdd 0 code0 code1 code2 code3 pd trim0 trim1 trim2 trim3 en0 en1 en2 en3 enb0 enb1 enb2 enb3 sleep sleepb ten0 ten1 ten2 ten3 tenb0 tenb1 tenb2 tenb3 nb_decode
XCORE vdd 0 vcm iin v0sense ilp ihp ibp ibs iap ib en0 en1 en2 en3 enb0 enb1 enb2 enb3 sleep sleepb nb_core

* ngspice joins a top-level node named as a flattened inner net to that net, which reaches
* V1 and V2 without adding ports to the extracted core.
Vforce_v0 iin reference dc 0 ac 0
Vforce_sense v0sense reference dc 0 ac 0
Vforce_v1 xcore.v1 reference dc 0 ac 0
Vforce_v2 xcore.v2 reference dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
* alter takes no variable inside @name[acmag], so the four runs are written out
alter @Vforce_v0[acmag] = 1
ac dec 20 1k 10meg
wrdata admittance_v0 real(i(Vforce_v0)) imag(i(Vforce_v0)) real(i(Vforce_sense)) imag(i(Vforce_sense)) real(i(Vforce_v1)) imag(i(Vforce_v1)) real(i(Vforce_v2)) imag(i(Vforce_v2))
alter @Vforce_v0[acmag] = 0
alter @Vforce_sense[acmag] = 1
ac dec 20 1k 10meg
wrdata admittance_sense real(i(Vforce_v0)) imag(i(Vforce_v0)) real(i(Vforce_sense)) imag(i(Vforce_sense)) real(i(Vforce_v1)) imag(i(Vforce_v1)) real(i(Vforce_v2)) imag(i(Vforce_v2))
alter @Vforce_sense[acmag] = 0
alter @Vforce_v1[acmag] = 1
ac dec 20 1k 10meg
wrdata admittance_v1 real(i(Vforce_v0)) imag(i(Vforce_v0)) real(i(Vforce_sense)) imag(i(Vforce_sense)) real(i(Vforce_v1)) imag(i(Vforce_v1)) real(i(Vforce_v2)) imag(i(Vforce_v2))
alter @Vforce_v1[acmag] = 0
alter @Vforce_v2[acmag] = 1
ac dec 20 1k 10meg
wrdata admittance_v2 real(i(Vforce_v0)) imag(i(Vforce_v0)) real(i(Vforce_sense)) imag(i(Vforce_sense)) real(i(Vforce_v1)) imag(i(Vforce_v1)) real(i(Vforce_v2)) imag(i(Vforce_v2))
alter @Vforce_v2[acmag] = 0
.endc
.end
