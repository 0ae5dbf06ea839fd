* ideal stand-in for the core's Gm0 loop: V0SENSE drives Gm0 through one pole at loop_pole into V0
.subckt nb_core VDD VSS VCM IIN V0SENSE ILP IHP IBP IBS IAP IB EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 SLEEP SLEEPB
+ params: loop_gm=12.566u loop_c=0.9p loop_pole=1g
Esense lagged VCM V0SENSE VCM 1
Rlag lagged_in lagged 1k
Clag lagged_in VCM {1/(6.283185307*1000*loop_pole)}
G0 IIN VCM lagged_in VCM {loop_gm}
C0 IIN VCM {loop_c}
* Gm0's gates take 0.1 pF of V0's 1 pF, and without them the current injection has nowhere to go.
Cgate V0SENSE VCM 100f
.ends nb_core

.subckt nb_bias VDD VSS IB SLEEP SLEEPB TEN0 TEN1 TEN2 TEN3
I_bias VDD IB 1u
.ends nb_bias
