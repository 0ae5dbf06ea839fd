.subckt nb_top VDD VSS VCM IIN ILP IHP IBP IBS IAP CODE0 CODE1 CODE2 CODE3 PD TRIM0 TRIM1 TRIM2 TRIM3
XBIAS VDD VSS IB SLEEP SLEEPB TEN0 TEN1 TEN2 TEN3 nb_bias
XDECODE VDD VSS CODE0 CODE1 CODE2 CODE3 PD TRIM0 TRIM1 TRIM2 TRIM3 EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 SLEEP SLEEPB TEN0 TEN1 TEN2 TEN3 TENB0 TENB1 TENB2 TENB3 nb_decode
XCORE VDD VSS VCM IIN IIN ILP IHP IBP IBS IAP IB EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 SLEEP SLEEPB nb_core
.ends nb_top
