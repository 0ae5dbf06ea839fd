* The four transconductors as connected in nb_core, each driven at its moving input
* with the other input at VCM and every output held at VCM through a 0 V source.
Vdd vdd 0 {vdd}
.include $ROOT/benches/trim.spice
.include $ROOT/benches/lines.spice
Vcm vcm 0 {vcm}
Xbias vdd 0 ib sleep sleepb ten0 ten1 ten2 ten3 nb_bias

* tail reference diode as in nb_core
XTAIL1 ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL2 ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL3 ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL4 ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL5 ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL6 ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL7 ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL8 ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code lines
Ven0 en0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Ven1 en1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Ven2 en2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Ven3 en3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Venb0 enb0 0 {vdd*(1-floor(code/1)+2*floor(code/2))}
Venb1 enb1 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
Venb2 enb2 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
Venb3 enb3 0 {vdd*(1-floor(code/8)+2*floor(code/16))}

* A slow ramp stands in for a DC sweep, whose every point fell back to gmin stepping and took
* fifty times as long. Its charging currents are about 1e-4 of the table's.
Vdrive drive vcm dc 0 ac 1 pwl(0 0 50u -0.4 100u -0.4 1.1m 0.4)

* Gm0 driven at its inverting input V0
XGM0 vcm drive gm0_op1 vcm ib vdd 0 nb_gm_resistor
Vgm0_v0 gm0_op1 vcm 0

* Gm1 driven at its true input V0
XGM1 drive vcm gm1_op1 gm1_op2 gm1_on1 gm1_on2 vcm ib vdd 0 nb_gm_fixed
Vgm1_bs gm1_op1 vcm 0
Vgm1_ap gm1_op2 vcm 0
Vgm1_v1 gm1_on1 vcm 0
Vgm1_hp gm1_on2 vcm 0

* Gm2 driven at its inverting input V1
XGM2 vcm drive gm2_op1 gm2_op2 gm2_on1 gm2_on2 vcm ib en0 en1 en2 en3 enb0 enb1 enb2 enb3 vdd 0 nb_gm_tuned
Vgm2_v2 gm2_op1 vcm 0
Vgm2_bp gm2_op2 vcm 0
Vgm2_v0 gm2_on1 vcm 0
Vgm2_ap gm2_on2 vcm 0

* Gm3 driven at its true input V2
XGM3 drive vcm gm3_op1 gm3_op2 gm3_on1 gm3_on2 vcm ib en0 en1 en2 en3 enb0 enb1 enb2 enb3 vdd 0 nb_gm_tuned
Vgm3_bs gm3_op1 vcm 0
Vgm3_ap gm3_op2 vcm 0
Vgm3_v0 gm3_on1 vcm 0
Vgm3_lp gm3_on2 vcm 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 2.5u 1.1m 100u 2.5u
linearize
let drive_voltage = v(drive) - v(vcm)
wrdata transfer.dat drive_voltage i(Vgm0_v0) i(Vgm1_v1) i(Vgm1_hp) i(Vgm1_bs) i(Vgm1_ap) i(Vgm2_v2) i(Vgm2_bp) i(Vgm2_v0) i(Vgm2_ap) i(Vgm3_bs) i(Vgm3_ap) i(Vgm3_v0) i(Vgm3_lp)
ac dec 20 1k 10meg
wrdata response.dat real(i(Vgm0_v0)) imag(i(Vgm0_v0)) real(i(Vgm1_v1)) imag(i(Vgm1_v1)) real(i(Vgm1_hp)) imag(i(Vgm1_hp)) real(i(Vgm1_bs)) imag(i(Vgm1_bs)) real(i(Vgm1_ap)) imag(i(Vgm1_ap)) real(i(Vgm2_v2)) imag(i(Vgm2_v2)) real(i(Vgm2_bp)) imag(i(Vgm2_bp)) real(i(Vgm2_v0)) imag(i(Vgm2_v0)) real(i(Vgm2_ap)) imag(i(Vgm2_ap)) real(i(Vgm3_bs)) imag(i(Vgm3_bs)) real(i(Vgm3_ap)) imag(i(Vgm3_ap)) real(i(Vgm3_v0)) imag(i(Vgm3_v0)) real(i(Vgm3_lp)) imag(i(Vgm3_lp))
.endc
.end
