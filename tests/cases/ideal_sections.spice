* ideal stand-ins for the three sections, for testing the section benches' measurements only
* Each is the biquad's state equations with C2 = C3 = 20 pF, so Gm2 = w0 C/q and Gm3 = w0 C q, scaled by (5 + code)/20
* from the EN lines, and its output is i1 I1 + i2 I2 + i3 I3. The benches read V1 as xdut.v1, so each section writes
* its equations out itself.

.subckt nb_section_b VDD VSS VCM IIN OUT VBN EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 SLEEP SLEEPB
+ params: b_f0=100k b_q=1.39 b_i1=0 b_i2=0.17 b_i3=0
Bg g VSS V = (5 + v(EN0)/v(VDD) + 2*v(EN1)/v(VDD) + 4*v(EN2)/v(VDD) + 8*v(EN3)/v(VDD))/20
Rg g VSS 1meg
B0 IIN VCM I = 12.566u*(v(IIN)-v(VCM))
B1 V1 VSS I = 12.566u*(v(IIN)-v(VCM))
B2 VSS V2 I = v(g)*{2*pi*b_f0*20p/b_q}*(v(VCM)-v(V1))
B2f IIN VSS I = v(g)*{2*pi*b_f0*20p/b_q}*(v(VCM)-v(V1))
B3f IIN VSS I = v(g)*{2*pi*b_f0*20p*b_q}*(v(V2)-v(VCM))
C2 V1 VCM 20p
C3 V2 VCM 20p
Rv1 V1 VCM 1g
Rv2 V2 VCM 1g
BOUT VSS OUT I = {b_i1}*12.566u*(v(IIN)-v(VCM)) + {b_i2}*v(g)*{2*pi*b_f0*20p/b_q}*(v(VCM)-v(V1)) + {b_i3}*v(g)*{2*pi*b_f0*20p*b_q}*(v(V2)-v(VCM))
.ends nb_section_b

.subckt nb_section_a VDD VSS VCM IIN OUT VBN EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 SLEEP SLEEPB
+ params: a_f0=58.8k a_q=3.83 a_i1=1 a_i2=0 a_i3=0.302
Bg g VSS V = (5 + v(EN0)/v(VDD) + 2*v(EN1)/v(VDD) + 4*v(EN2)/v(VDD) + 8*v(EN3)/v(VDD))/20
Rg g VSS 1meg
B0 IIN VCM I = 12.566u*(v(IIN)-v(VCM))
B1 V1 VSS I = 12.566u*(v(IIN)-v(VCM))
B2 VSS V2 I = v(g)*{2*pi*a_f0*20p/a_q}*(v(VCM)-v(V1))
B2f IIN VSS I = v(g)*{2*pi*a_f0*20p/a_q}*(v(VCM)-v(V1))
B3f IIN VSS I = v(g)*{2*pi*a_f0*20p*a_q}*(v(V2)-v(VCM))
C2 V1 VCM 20p
C3 V2 VCM 20p
Rv1 V1 VCM 1g
Rv2 V2 VCM 1g
BOUT VSS OUT I = {a_i1}*12.566u*(v(IIN)-v(VCM)) + {a_i2}*v(g)*{2*pi*a_f0*20p/a_q}*(v(VCM)-v(V1)) + {a_i3}*v(g)*{2*pi*a_f0*20p*a_q}*(v(V2)-v(VCM))
.ends nb_section_a

.subckt nb_section_c VDD VSS VCM IIN OUT VBN EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 SLEEP SLEEPB
+ params: c_f0=170.2k c_q=3.83 c_i1=1 c_i2=0 c_i3=3.31
Bg g VSS V = (5 + v(EN0)/v(VDD) + 2*v(EN1)/v(VDD) + 4*v(EN2)/v(VDD) + 8*v(EN3)/v(VDD))/20
Rg g VSS 1meg
B0 IIN VCM I = 12.566u*(v(IIN)-v(VCM))
B1 V1 VSS I = 12.566u*(v(IIN)-v(VCM))
B2 VSS V2 I = v(g)*{2*pi*c_f0*20p/c_q}*(v(VCM)-v(V1))
B2f IIN VSS I = v(g)*{2*pi*c_f0*20p/c_q}*(v(VCM)-v(V1))
B3f IIN VSS I = v(g)*{2*pi*c_f0*20p*c_q}*(v(V2)-v(VCM))
C2 V1 VCM 20p
C3 V2 VCM 20p
Rv1 V1 VCM 1g
Rv2 V2 VCM 1g
BOUT VSS OUT I = {c_i1}*12.566u*(v(IIN)-v(VCM)) + {c_i2}*v(g)*{2*pi*c_f0*20p/c_q}*(v(VCM)-v(V1)) + {c_i3}*v(g)*{2*pi*c_f0*20p*c_q}*(v(V2)-v(VCM))
.ends nb_section_c

.subckt nb_bias VDD VSS IB SLEEP SLEEPB TEN0 TEN1 TEN2 TEN3
Ib VDD IB 1u
.ends nb_bias
