
* ideal stand-in for the core around the ideal nb_top, with an ideal bias
.subckt nb_core VDD VSS VCM IIN V0SENSE ILP IHP IBP IBS IAP IB EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 SLEEP SLEEPB
XTOP VDD VSS VCM IIN ILP IHP IBP IBS IAP EN0 EN1 EN2 EN3 SLEEP VSS VSS VSS VSS nb_top
.ends nb_core

.subckt nb_bias VDD VSS IB SLEEP SLEEPB TEN0 TEN1 TEN2 TEN3
I_bias VDD IB 1u
.ends nb_bias
