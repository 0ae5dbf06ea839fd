.subckt nb_top VDD VSS VCM IIN ILP IHP IBP IBS IAP CODE0 CODE1 CODE2 CODE3
XBIAS VDD VSS IB nb_bias
XDECODE VDD VSS CODE0 CODE1 CODE2 CODE3 EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 nb_decode
XCORE VDD VSS VCM IIN IIN ILP IHP IBP IBS IAP IB EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 nb_core
XWIRES ILP IHP IBP IBS IAP CODE0 CODE1 CODE2 CODE3 VSS nb_top_wires
.ends nb_top
