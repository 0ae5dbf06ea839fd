* ideal stand-ins for the tuned OTAs, for testing the tuned_gm bench only
* Gm is unit_gm for each unit on plus a fixed part, into OP1, and INN carries a fixed capacitance.
.subckt nb_gm_tuned INP INN OP1 OP2 ON1 ON2 VCM VBN EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 VDD VSS
+ params: unit_gm=0.65u fixed_gm=0.15u input_c=300f
Bunits units VSS V = 5 + v(EN0)/v(VDD) + 2*v(EN1)/v(VDD) + 4*v(EN2)/v(VDD) + 8*v(EN3)/v(VDD)
Runits units VSS 1meg
BOP1 VSS OP1 I = ({unit_gm}*v(units) + {fixed_gm})*(v(INP)-v(INN))
Cinput INN VSS {input_c}
.ends nb_gm_tuned

.subckt nb_gm_tuned_steady INP INN OP1 OP2 ON1 ON2 VCM VBN EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 VDD VSS
+ params: steady_gm=0.65u steady_c=200f
Bunits units VSS V = 5 + v(EN0)/v(VDD) + 2*v(EN1)/v(VDD) + 4*v(EN2)/v(VDD) + 8*v(EN3)/v(VDD)
Runits units VSS 1meg
BOP1 VSS OP1 I = {steady_gm}*v(units)*(v(INP)-v(INN))
Cinput INN VSS {steady_c}
.ends nb_gm_tuned_steady

.subckt nb_bias VDD VSS IB SLEEP SLEEPB TEN0 TEN1 TEN2 TEN3
Ib VDD IB 1u
.ends nb_bias
