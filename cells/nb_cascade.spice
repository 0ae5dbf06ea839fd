.subckt nb_cascade VDD VSS VCM IIN IOUT CODE0 CODE1 CODE2 CODE3 PD TRIM0 TRIM1 TRIM2 TRIM3
XBIAS VDD VSS IB SLEEP SLEEPB TEN0 TEN1 TEN2 TEN3 nb_bias
XDECODE VDD VSS CODE0 CODE1 CODE2 CODE3 PD TRIM0 TRIM1 TRIM2 TRIM3 EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 SLEEP SLEEPB TEN0 TEN1 TEN2 TEN3 TENB0 TENB1 TENB2 TENB3 nb_decode

* sections in the order B, A, C
* Each output tap drives the next section's V0 directly.
XB VDD VSS VCM IIN B_OUT IB EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 SLEEP SLEEPB nb_section_b
XA VDD VSS VCM B_OUT A_OUT IB EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 SLEEP SLEEPB nb_section_a
XC VDD VSS VCM A_OUT IOUT IB EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 SLEEP SLEEPB nb_section_c

* tail reference diode
* One diode sets VBN for all three sections, so the IB mirror's error moves the whole band, which the trim takes out,
* and not one section against another. Eight copies of the unit tail, so each carries one unit's current.
XTAIL1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL3 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL4 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL5 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL6 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL7 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL8 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends nb_cascade
