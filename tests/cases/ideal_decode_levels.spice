* ideal stand-in for nb_decode with known shifts on two lines and a gain on SLEEP
.param en0_shift=0 tenb3_shift=0 sleep_gain=1
.subckt nb_decode VDD VSS CODE0 CODE1 CODE2 CODE3 PD TRIM0 TRIM1 TRIM2 TRIM3 EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 SLEEP SLEEPB TEN0 TEN1 TEN2 TEN3 TENB0 TENB1 TENB2 TENB3
B0 EN0 VSS V=V(CODE0,VSS)-en0_shift
E1 EN1 VSS CODE1 VSS 1
E2 EN2 VSS CODE2 VSS 1
E3 EN3 VSS CODE3 VSS 1
E4 ENB0 VSS VDD CODE0 1
E5 ENB1 VSS VDD CODE1 1
E6 ENB2 VSS VDD CODE2 1
E7 ENB3 VSS VDD CODE3 1
E8 SLEEP VSS PD VSS {sleep_gain}
E9 SLEEPB VSS VDD PD 1
E10 TEN0 VSS TRIM0 VSS 1
E11 TEN1 VSS TRIM1 VSS 1
E12 TEN2 VSS TRIM2 VSS 1
E13 TEN3 VSS TRIM3 VSS 1
E14 TENB0 VSS VDD TRIM0 1
E15 TENB1 VSS VDD TRIM1 1
E16 TENB2 VSS VDD TRIM2 1
B17 TENB3 VSS V=V(VDD,TRIM3)+tenb3_shift
.ends nb_decode
