* ideal stand-in for nb_decode, true lines only
.subckt nb_decode VDD VSS CODE0 CODE1 CODE2 CODE3 EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3
E0 EN0 VSS CODE0 VSS 1
E1 EN1 VSS CODE1 VSS 1
E2 EN2 VSS CODE2 VSS 1
E3 EN3 VSS CODE3 VSS 1
E4 ENB0 VSS VDD CODE0 1
E5 ENB1 VSS VDD CODE1 1
E6 ENB2 VSS VDD CODE2 1
E7 ENB3 VSS VDD CODE3 1
.ends nb_decode
* no wiring on the outputs and code lines
.subckt nb_top_wires ILP IHP IBP IBS IAP CODE0 CODE1 CODE2 CODE3 VSS
.ends nb_top_wires
