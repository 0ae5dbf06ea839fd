.subckt nb_section_a VDD VSS VCM IIN OUT VBN EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 SLEEP SLEEPB
* active resistor at the input node
* nb_core's Gm0 and Gm1, so H0 is set by identical branches and the input pole stays the single section's.
XGM0 VCM IIN IIN VCM VBN VDD VSS nb_gm_resistor

* summer
* Spare outputs go to VSS. Their signal current in VCM would reach every OTA's reference through the pin's
* resistance and fill the notches of the sections after it.
* OP1 is the whole I1 in phase, the notch sum's a = 1.
XGM1 IIN VCM OUT VSS V1 VSS VCM VBN VDD VSS nb_gm_fixed

* integrators
* Gm2 is nb_core's unit and Gm3 holds two pair units to a place, so Q² = 2·C2/C3 needs C2/C3 near 7.3.
* Both keep the idle units' dummy drains above the load cascodes, so Gm follows (5 + code) at code 0.
XGM2 VCM V1 V2 VSS IIN VSS VCM VBN EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 VDD VSS nb_gm_tuned_steady
XGM3 V2 VCM VSS VSS IIN VSS GM3_DP GM3_DN VCM VBN EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 VDD VSS nb_gm_tuned_double

* notch sum
* Each of Gm3's two loads carries half of I3, so 0.604 of one load is b = 0.302 of I3.
XNOTCH GM3_DP GM3_DN OUT VBN VDD VSS nb_tap ratio=0.604

* series resistors
* C2's element cancels the lags of V0, Gm1 and Gm2, which both loops share, and C3's the lag of Gm3 alone.
* Hand split at 8 ns of mirror lag an OTA, 22 ns of Cdg/gm in a tuned pair, 11 ns in Gm1's fast pair and 17 ns of V0 pole:
* C2 takes 16 ns of mirror and 50 ns of V0 and pair lag, C3 8 ns and 22 ns.
* The first of each pair is the mirror part, which a tracking triode device is to replace.
* C2's pair is 5.73 um wide, because two heads of a 1.41 um resistor alone would give 440 ohm of its 506 ohm.
* The total of about 84 ns leaves 3 ns of the 87 ns of lag at tt, which puts Q at code 15 as far above 3.83 as the
* integrators' loss puts it below at code 0 (doc/notes/section-a.md).
XR2_MIRROR V1 R2_MIDDLE VSS sky130_fd_pr__res_high_po_5p73 l=0.85
XR2_FIXED R2_MIDDLE C2_TOP VSS sky130_fd_pr__res_high_po_5p73 l=4.2
XR3_MIRROR V2 R3_MIDDLE VSS sky130_fd_pr__res_high_po_1p41 l=0.8
XR3_FIXED R3_MIDDLE C3_TOP VSS sky130_fd_pr__res_high_po_1p41 l=3.2

* capacitors
* 107 and 14 units of 1.25 pF put f0 at 0.588 of the centre with C2/C3 near 7.6.
XC2_64 C2_TOP VSS nb_mim64
XC2_32 C2_TOP VSS nb_mim32
XC2_8 C2_TOP VSS nb_mim8
XC2_2 C2_TOP VSS nb_mim2
XC2_1 C2_TOP VSS nb_mim1
XC3_8 C3_TOP VSS nb_mim8
XC3_4 C3_TOP VSS nb_mim4
XC3_2 C3_TOP VSS nb_mim2

* clamps in power-down
* With every tail off nothing else holds V0, so the input gate ties it to VCM. The integrator gates start each wake
* from an empty state, because a state left to drift in power-down rings for hundreds of microseconds in A and C.
XCLAMPN IIN SLEEP VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMPP IIN SLEEPB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMP1N V1 SLEEP VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMP1P V1 SLEEPB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMP2N V2 SLEEP VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMP2P V2 SLEEPB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nb_section_a
