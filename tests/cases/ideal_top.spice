* ideal stand-in for nb_top, for testing the benches' measurements only
.subckt nb_top VDD VSS VCM IIN ILP IHP IBP IBS IAP CODE0 CODE1 CODE2 CODE3 PD TRIM0 TRIM1 TRIM2 TRIM3
+ params: gm=12.566u c=20p gm2_scale=1 gm3_scale=1 lp_cubic=0 lp_sign=1 bp_sign=1 ap_i2_sign=-1
+ weight0=1 weight1=2 weight2=4 weight3=8 tc_hot=0 tc_cold=0 supply=35u gm3_limit=1 gm3_offset=0
+ standby=20n standby_lp=0 wake_delay=1n supply_lp=0 supply_bp=0 supply_hp=0
+ trim_ratio=1 trim_centre=9 tweight0=1 tweight1=2 tweight2=4 tweight3=8 trim_bump_code=-1 trim_bump=1

* power-down
* Everything stops at once while PD is high. On release, awake rises after wake_delay, and until then
* only the standby current flows. The states hold, and the input is tied to VCM through 20 kOhm.
Bsleep sleep VSS V = v(PD) > v(VDD)/2 ? 1 : 0
Rsleep sleep VSS 1meg
Btarget target VSS V = 1 - v(sleep)
Rtimer target awake_timer {wake_delay/0.6931/1p}
Ctimer awake_timer VSS 1p
Breset awake_timer VSS I = v(sleep)*v(awake_timer)/1k
Bawake awake VSS V = v(sleep) < 0.5 && v(awake_timer) > 0.5 ? 1 : 0
Rawake awake VSS 1meg
Bclamp IIN VCM I = v(sleep)*(v(IIN)-v(VCM))/20k

* The linearity deck reads the tail current from node IB, and with no bias here that node would float and leave
* the operating point to a transient start.
Rib IB VSS 1T

* code and temperature scaling of the integrators
Bcode k VSS V = {weight0}*(v(CODE0)>v(VDD)/2?1:0) + {weight1}*(v(CODE1)>v(VDD)/2?1:0) + {weight2}*(v(CODE2)>v(VDD)/2?1:0) + {weight3}*(v(CODE3)>v(VDD)/2?1:0)
Rk k VSS 1meg

* trim scaling
* Each trim unit multiplies gm by trim_ratio, f0 is unchanged at trim_centre, and one code can be bumped.
Btrim t VSS V = {tweight0}*(v(TRIM0)>v(VDD)/2?1:0) + {tweight1}*(v(TRIM1)>v(VDD)/2?1:0) + {tweight2}*(v(TRIM2)>v(VDD)/2?1:0) + {tweight3}*(v(TRIM3)>v(VDD)/2?1:0)
Rt t VSS 1meg
Btrimscale trim_scale VSS V = pow({trim_ratio}, v(t)-{trim_centre})*(abs(v(t)-{trim_bump_code})<0.5 ? {trim_bump} : 1)
Rtrimscale trim_scale VSS 1meg
Bscale g VSS V = v(awake)*v(trim_scale)*(5+v(k))/20*{gm}*(1 + {tc_hot}*max(temper-27,0) + {tc_cold}*max(27-temper,0))*min(1,v(VDD)/1.5)
Rg g VSS 1meg

* filter state equations
B0 IIN VCM I = v(awake)*{gm}*(v(IIN)-v(VCM))
B1 V1 VSS I = v(awake)*{gm}*(v(IIN)-v(VCM))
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
BLP VSS ILP I = -{lp_sign}*{gm3_limit}*tanh({gm3_scale}*v(g)*(v(V2)-v(VCM))/{gm3_limit})*(1+{lp_cubic}*((v(V2)-v(VCM))/0.02387)**2) + {standby_lp}*(1-v(awake)) + {supply_lp}*v(VDD)
BHP VSS IHP I = -v(awake)*{gm}*(v(IIN)-v(VCM)) + {supply_hp}*v(VDD)
BBP VSS IBP I = {bp_sign}*{gm2_scale}*v(g)*(v(VCM)-v(V1)) + {supply_bp}*v(VDD)
BBS VSS IBS I = v(awake)*{gm}*(v(IIN)-v(VCM)) + {gm3_scale}*v(g)*(v(V2)-v(VCM))
BAP VSS IAP I = v(awake)*{gm}*(v(IIN)-v(VCM)) + {ap_i2_sign}*{gm2_scale}*v(g)*(v(VCM)-v(V1)) + {gm3_scale}*v(g)*(v(V2)-v(VCM))
Bsupply VDD VSS I = ({supply}*v(awake) + {standby}*(1-v(awake)))*min(1,v(VDD)/1.5)
.ends nb_top
