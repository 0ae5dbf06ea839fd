.subckt nb_core VDD VSS VCM IIN V0SENSE ILP IHP IBP IBS IAP IB EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 SLEEP SLEEPB
* active resistor at the input node
* Its inverting gates come out as V0SENSE, so that the loop bench can break the Gm0 loop outside the drawn core.
XGM0 VCM V0SENSE IIN VCM IB VDD VSS nb_gm_resistor

* summer
XGM1 IIN VCM IBS IAP V1 IHP VCM IB VDD VSS nb_gm_fixed

* integrators
XGM2 VCM V1 V2 IBP IIN IAP VCM IB EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 VDD VSS nb_gm_tuned
XGM3 V2 VCM IBS IAP IIN ILP VCM IB EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 VDD VSS nb_gm_tuned

* series resistors
* Their lead cancels the mirror poles' lag in each integrator, at the length that the drawn core's wiring needs.
XR2 V1 C2_TOP VSS sky130_fd_pr__res_high_po_1p41 l=6
XR3 V2 C3_TOP VSS sky130_fd_pr__res_high_po_1p41 l=6
XC2 C2_TOP VSS nb_cap
XC3 C3_TOP VSS nb_cap

* tail reference diode, eight copies of the unit tail so each carries one unit's current
XTAIL1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL3 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL4 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL5 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL6 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL7 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL8 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input clamp in power-down
* With every tail off nothing else holds V0, so this gate ties it to VCM, about 22 kOhm at slow_cold and 1 fF on V0.
XCLAMPN IIN SLEEP VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMPP IIN SLEEPB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends nb_core
