.subckt nb_section_c VDD VSS VCM IIN OUT VBN EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 SLEEP SLEEPB
* active resistor at the input node
* nb_core's Gm0 and Gm1, so H0 is set by identical branches.
XGM0 VCM IIN IIN VCM VBN VDD VSS nb_gm_resistor

* summer
* Spare outputs go to VSS. Their signal current in VCM would reach every OTA's reference through the pin's
* resistance and fill the notches of the sections after it.
* The in-phase copy OP1 is the output's a = 1.
XGM1 IIN VCM OUT VSS V1 VSS VCM VBN VDD VSS nb_gm_fixed

* integrators
* Gm2 keeps today's unit and Gm3 holds two pair devices in each place, so Gm3 = 2·Gm2 and C2/C3 takes the rest of Q².
XGM2 VCM V1 V2 VSS IIN VSS VCM VBN EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 VDD VSS nb_gm_tuned_steady
XGM3 V2 VCM OUT OUT IIN VSS GM3_DP GM3_DN VCM VBN EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 VDD VSS nb_gm_tuned_double

* output
* b = 3.31 puts the notch at 3.10 of the centre: 2·I3 from Gm3's two in-phase outputs and 1.31·I3 from this tap,
* since each of Gm3's two loads carries half of I3.
XOUT GM3_DP GM3_DN OUT VBN VDD VSS nb_tap ratio=2.62

* series elements
* By hand a quarter of each element's lead cancels mirror lag (poles near 20 MHz, about 0.3° of the single
* section's 1.1° an integrator at 100 kHz) and three quarters the V0 pole and the pairs' Cdg/gm zero.
* Both capacitors get the same R·C, about 46 ns, a little over the lag at tt, so that Q at code 15 lies as far
* above 3.83 as the integrators' loss puts it below at code 0 (doc/notes/section-c.md).
* C2's element is wide, so its short parts are mostly body rather than contact heads.
XR2_MIRROR V1 C2_MIDDLE VSS sky130_fd_pr__res_high_po_5p73 l=2.5
XR2_LAG C2_MIDDLE C2_TOP VSS sky130_fd_pr__res_high_po_5p73 l=12.7
XR3_MIRROR V2 C3_MIDDLE VSS sky130_fd_pr__res_high_po_1p41 l=6.0
XR3_LAG C3_MIDDLE C3_TOP VSS sky130_fd_pr__res_high_po_1p41 l=24.6

* capacitors
* 35 and 4.6 units put f0 at 1.70 of the centre and Q at 3.82 at code 15. About 1 pF of Gm3's gates and wiring
* sits on V2 beside C3, so C3 needs a part unit, 25 um by 15 um, to hold C2/C3 and C2·C3 together.
XC2_32 C2_TOP VSS nb_mim32
XC2_2 C2_TOP VSS nb_mim2
XC2_1 C2_TOP VSS nb_mim1
XC3_4 C3_TOP VSS nb_mim4
XC3_PART C3_TOP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=15

* clamps in power-down
* With every tail off nothing else holds V0, so the input gate ties it to VCM. The integrator gates start each wake
* from an empty state, because a state left to drift in power-down rings for hundreds of microseconds in A and C.
XCLAMPN IIN SLEEP VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMPP IIN SLEEPB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMP1N V1 SLEEP VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMP1P V1 SLEEPB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMP2N V2 SLEEP VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMP2P V2 SLEEPB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nb_section_c
