.subckt nb_section_b VDD VSS VCM IIN OUT VBN EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 SLEEP SLEEPB
* active resistor at the input node
* nb_core's Gm0 and Gm1, so H0 is set by identical branches and the input pole stays the single section's.
XGM0 VCM IIN IIN VCM VBN VDD VSS nb_gm_resistor

* summer
* Spare outputs go to VSS. Their signal current in VCM would reach every OTA's reference through the pin's
* resistance and fill the notches of the sections after it.
XGM1 IIN VCM VSS VSS V1 VSS VCM VBN VDD VSS nb_gm_fixed

* integrators
* Both at twice nb_core's Gm, so Gm3 carries the 0.3 uA tone at code 0 near 40% of its tail.
* Equal Gms leave Q to C2/C3 alone, 1.93 for Q 1.39.
XGM2 VCM V1 V2 VSS IIN VSS GM2_DP GM2_DN VCM VBN EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 VDD VSS nb_gm_tuned_double
XGM3 V2 VCM VSS VSS IIN VSS GM3_DP GM3_DN VCM VBN EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 VDD VSS nb_gm_tuned_double

* output
* The band-pass current at 0.17 of I2 takes the whole 15.4 dB that the sections after it add at the centre.
* Each of Gm2's two loads carries half of I2, so the tap is 0.34 of one load.
XOUT GM2_DP GM2_DN OUT VBN VDD VSS nb_tap ratio=0.34

* series resistors
* Their lead cancels the mirror lag of each integrator. C2 is the larger capacitor, so its resistor is the shorter.
XR2 V1 C2_TOP VSS sky130_fd_pr__res_high_po_1p41 l=2.2
XR3 V2 C3_TOP VSS sky130_fd_pr__res_high_po_1p41 l=4.2

* capacitors
* 45 and 23 units of 1.25 pF put f0 at the centre with twice nb_core's Gm, with C2/C3 near 1.93.
XC2_32 C2_TOP VSS nb_mim32
XC2_8 C2_TOP VSS nb_mim8
XC2_4 C2_TOP VSS nb_mim4
XC2_1 C2_TOP VSS nb_mim1
XC3_16 C3_TOP VSS nb_mim16
XC3_4 C3_TOP VSS nb_mim4
XC3_2 C3_TOP VSS nb_mim2
XC3_1 C3_TOP VSS nb_mim1

* clamps in power-down
* With every tail off nothing else holds V0, so the input gate ties it to VCM. The integrator gates start each wake
* from an empty state, because a state left to drift in power-down rings for hundreds of microseconds in A and C.
XCLAMPN IIN SLEEP VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMPP IIN SLEEPB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMP1N V1 SLEEP VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMP1P V1 SLEEPB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMP2N V2 SLEEP VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMP2P V2 SLEEPB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nb_section_b
