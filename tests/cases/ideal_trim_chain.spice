* ideal stand-in for nb_top's bias resistor at TRIM 15, for testing the trim switch bench only
.subckt nb_top VDD VSS VCM IIN ILP IHP IBP IBS IAP CODE0 CODE1 CODE2 CODE3 PD TRIM0 TRIM1 TRIM2 TRIM3
+ params: chain_current=1.5u
XBIAS VDD VSS nb_bias_chain chain_current={chain_current}
.ends nb_top

* 4 kOhm segments, each group bypassed by 40 Ohm
.subckt nb_bias_chain VDD VSS params: chain_current=1.5u
Ichain VDD degeneration {chain_current}
Rfixed degeneration chain_15 60k
Rgroup3 chain_15 chain_23 32k
Rswitch3 chain_15 chain_23 40
Rgroup2 chain_23 chain_27 16k
Rswitch2 chain_23 chain_27 40
Rgroup1 chain_27 chain_29 8k
Rswitch1 chain_27 chain_29 40
Rgroup0 chain_29 VSS 4k
Rswitch0 chain_29 VSS 40
.ends nb_bias_chain
