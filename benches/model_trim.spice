* nb_bias at one trim code, with the core's tail reference diode on IB and one unit of Gm2 or Gm3 as the
* replica of a pair device at M1's density. benches/model.py places one for each trim code.
.subckt nb_bias_replica VDD VSS VCM INP IB VBN DP DN trim=9
XBIAS VDD VSS IB sleep sleepb ten0 ten1 ten2 ten3 nb_bias

* lines of nb_decode, running and at this trim code, following the supply ramp
Vsleep sleep VSS 0
Esleepb sleepb VSS VDD VSS 1
Eten0 ten0 VSS VDD VSS {floor(trim/1)-2*floor(trim/2)}
Eten1 ten1 VSS VDD VSS {floor(trim/2)-2*floor(trim/4)}
Eten2 ten2 VSS VDD VSS {floor(trim/4)-2*floor(trim/8)}
Eten3 ten3 VSS VDD VSS {floor(trim/8)-2*floor(trim/16)}

* tail reference diode as in nb_core
XTAIL1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL3 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL4 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL5 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL6 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL7 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL8 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one unit steered into its signal pair, whose devices each carry M1's device current
XUNIT INP VCM DP DN DP DN VCM VBN VDD VSS VSS nb_unit
.ends

* The supply ramps so that every multiplier starts as after power-up, never from an operating point.
Vdd vdd 0 pwl(0 0 10u {vdd})
Vcm vcm 0 {vcm}
* The true inputs step to -2 mV and then +2 mV about VCM, and the central difference gives the pair's gm.
Vinp inp vcm pwl(0 0 100u 0 101u -2m 150u -2m 151u 2m)
