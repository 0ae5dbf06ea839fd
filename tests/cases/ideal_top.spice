* ideal stand-in for nb_top, for testing the benches' measurements only
.subckt nb_top VDD VSS VCM IIN ILP IHP IBP IBS IAP CODE0 CODE1 CODE2 CODE3 PD TRIM0 TRIM1 TRIM2 TRIM3
+ params: gm=12.566u c=20p gm2_scale=1 gm3_scale=1 lp_cubic=0 lp_sign=1 bp_sign=1 ap_i2_sign=-1
+ weight0=1 weight1=2 weight2=4 weight3=8 tc_hot=0 tc_cold=0 supply=35u gm3_limit=1 gm3_offset=0

* code and temperature scaling of the integrators
Bcode k VSS V = {weight0}*(v(CODE0)>v(VDD)/2?1:0) + {weight1}*(v(CODE1)>v(VDD)/2?1:0) + {weight2}*(v(CODE2)>v(VDD)/2?1:0) + {weight3}*(v(CODE3)>v(VDD)/2?1:0)
Rk k VSS 1meg
Bscale g VSS V = (5+v(k))/20*{gm}*(1 + {tc_hot}*max(temper-27,0) + {tc_cold}*max(27-temper,0))*min(1,v(VDD)/1.5)
Rg g VSS 1meg

* filter state equations
G0 IIN VCM IIN VCM {gm}
G1 V1 VSS IIN VCM {gm}
B2 VSS V2 I = {gm2_scale}*v(g)*(v(VCM)-v(V1))
B2f IIN VSS I = {gm2_scale}*v(g)*(v(VCM)-v(V1))
* Gm3 saturates at gm3_limit, and gm3_offset is a DC current into V0 that it must cancel.
B3f IIN VSS I = {gm3_limit}*tanh({gm3_scale}*v(g)*(v(V2)-v(VCM))/{gm3_limit}) - {gm3_offset}
C2 V1 VCM {c}
C3 V2 VCM {c}
Rv1 V1 VCM 1g
Rv2 V2 VCM 1g

* outputs, each a current out of its pin
* The low-pass copy carries a cubic term of known size, lp_cubic times the cube of the swing over 23.87 mV.
BLP VSS ILP I = -{lp_sign}*{gm3_limit}*tanh({gm3_scale}*v(g)*(v(V2)-v(VCM))/{gm3_limit})*(1+{lp_cubic}*((v(V2)-v(VCM))/0.02387)**2)
BHP VSS IHP I = -{gm}*(v(IIN)-v(VCM))
BBP VSS IBP I = {bp_sign}*{gm2_scale}*v(g)*(v(VCM)-v(V1))
BBS VSS IBS I = {gm}*(v(IIN)-v(VCM)) + {gm3_scale}*v(g)*(v(V2)-v(VCM))
BAP VSS IAP I = {gm}*(v(IIN)-v(VCM)) + {ap_i2_sign}*{gm2_scale}*v(g)*(v(VCM)-v(V1)) + {gm3_scale}*v(g)*(v(V2)-v(VCM))
Bsupply VDD VSS I = {supply}*min(1,v(VDD)/1.5)
.ends nb_top
