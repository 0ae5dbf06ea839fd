* ideal stand-ins for the transconductors and the bias, for testing the offset bench only
* Each output sources its own offset current with every input at VCM.
.subckt nb_gm_resistor INP INN OP1 VCM VBN VDD VSS params: resistor_op1=0
I_op1 VSS OP1 {resistor_op1}
.ends nb_gm_resistor

.subckt nb_gm_fixed INP INN OP1 OP2 ON1 ON2 VCM VBN VDD VSS params: fixed_on1=0
I_on1 VSS ON1 {fixed_on1}
.ends nb_gm_fixed

* Gm2 and Gm3 share these, so tuned_on1 reaches V0 twice.
.subckt nb_gm_tuned INP INN OP1 OP2 ON1 ON2 VCM VBN EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 VDD VSS
+ params: tuned_op1=0 tuned_on1=0
I_op1 VSS OP1 {tuned_op1}
I_on1 VSS ON1 {tuned_on1}
.ends nb_gm_tuned

.subckt nb_bias VDD VSS IB SLEEP SLEEPB TEN0 TEN1 TEN2 TEN3
I_bias VDD IB 1u
.ends nb_bias
