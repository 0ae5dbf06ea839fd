* nb_bias at one trim code, with the core's tail reference diode on IB and one unit of Gm2 or Gm3 as the
* replica of a pair device at M1's density. benches/model.py places one for each trim code.
.subckt nb_bias_replica VDD VSS VCM INP IB VBN DP DN trim=9
XBIAS VDD VSS IB sleep sleepb ten0 ten1 ten2 ten3 nb_bias

* lines of nb_decode, running and at this trim code, following the supply ramp
Xlines VDD VSS sleep sleepb ten0 ten1 ten2 ten3 running_lines trim={trim}
Xreference VBN VSS tail_reference

* one unit steered into its signal pair, whose devices each carry M1's device current
XUNIT INP VCM DP DN DP DN VCM VBN VDD VSS VSS nb_unit
.ends

* The supply ramps so that every multiplier starts as after power-up, never from an operating point.
Vdd vdd 0 pwl(0 0 10u {vdd})
Vcm vcm 0 {vcm}
* The true inputs step to -2 mV and then +2 mV about VCM, and the central difference gives the pair's gm.
Vinp inp vcm pwl(0 0 100u 0 101u -2m 150u -2m 151u 2m)
