* ideal stand-in for nb_cascade, for testing the cascade benches' measurements only
* Each section is the biquad's state equations with C2 = C3 = c, so Gm2 = w0 c/q and Gm3 = w0 c q.
.subckt ideal_section VSS VCM IIN OUT G AWAKE params: f0=100k q=1 c=20p gm=12.566u i1=0 i2=0 i3=0 distortion=0
B0 IIN VCM I = v(AWAKE)*{gm}*(v(IIN)-v(VCM))
B1 V1 VSS I = v(AWAKE)*{gm}*(v(IIN)-v(VCM))
B2 VSS V2 I = v(G)*{2*pi*f0*c/q}*(v(VCM)-v(V1))
B2f IIN VSS I = v(G)*{2*pi*f0*c/q}*(v(VCM)-v(V1))
B3f IIN VSS I = v(G)*{2*pi*f0*c*q}*(v(V2)-v(VCM))
C2 V1 VCM {c}
C3 V2 VCM {c}
Rv0 IIN VCM 1g
Rv1 V1 VCM 1g
Rv2 V2 VCM 1g
* output, a current out of its pin
* The output carries a cubic term of known size, distortion times the cube of its current over 0.1 uA.
* The sum node carries the current in microamperes, far above the voltage tolerance.
BOUT VSS OUT I = 1u*v(sum)*(1 + {distortion}*(v(sum)/0.1)**2)
Bsum sum VSS V = 1meg*({i1}*v(AWAKE)*{gm}*(v(IIN)-v(VCM)) + {i3}*v(G)*{2*pi*f0*c*q}*(v(V2)-v(VCM)) + {i2}*v(G)*{2*pi*f0*c/q}*(v(VCM)-v(V1)))
Rsum sum VSS 1meg
.ends ideal_section

.subckt nb_cascade VDD VSS VCM IIN IOUT CODE0 CODE1 CODE2 CODE3 PD TRIM0 TRIM1 TRIM2 TRIM3
+ params: centre=100k b_f0=1 b_q=1.39 a_f0=0.588 a_q=3.83 a_zero=0.323 c_f0=1.702 c_q=3.83 c_zero=3.095
+ gain=0.17039 cubic=0 supply=100u standby=20n wake_delay=1n
+ b_offset=0 a_offset=0 c_offset=0 bump_code=-1 bump=1

* power-down as in the biquad's stand-in
Bsleep sleep VSS V = v(PD) > v(VDD)/2 ? 1 : 0
Rsleep sleep VSS 1meg
Btarget target VSS V = 1 - v(sleep)
Rtimer target awake_timer {wake_delay/0.6931/1p}
Ctimer awake_timer VSS 1p
Breset awake_timer VSS I = v(sleep)*v(awake_timer)/1k
Bawake awake VSS V = v(sleep) < 0.5 && v(awake_timer) > 0.5 ? 1 : 0
Rawake awake VSS 1meg

* code scaling
* Each section's Gm follows (5 + code + offset)/(20 + offset), and one code can be bumped in all three.
Bcode k VSS V = (v(CODE0)>v(VDD)/2?1:0) + 2*(v(CODE1)>v(VDD)/2?1:0) + 4*(v(CODE2)>v(VDD)/2?1:0) + 8*(v(CODE3)>v(VDD)/2?1:0)
Rk k VSS 1meg
Bbump bumped VSS V = abs(v(k)-{bump_code})<0.5 ? {bump} : 1
Rbump bumped VSS 1meg
Bg_b g_b VSS V = v(awake)*v(bumped)*(5 + v(k) + {b_offset})/(20 + {b_offset})
Bg_a g_a VSS V = v(awake)*v(bumped)*(5 + v(k) + {a_offset})/(20 + {a_offset})
Bg_c g_c VSS V = v(awake)*v(bumped)*(5 + v(k) + {c_offset})/(20 + {c_offset})
Rg_b g_b VSS 1meg
Rg_a g_a VSS 1meg
Rg_c g_c VSS 1meg

XB VSS VCM IIN B_OUT g_b awake ideal_section f0={b_f0*centre} q={b_q} i2={gain}
XA VSS VCM B_OUT A_OUT g_a awake ideal_section f0={a_f0*centre} q={a_q} i1=1 i3={(a_zero/a_f0)**2}
XC VSS VCM A_OUT IOUT g_c awake ideal_section f0={c_f0*centre} q={c_q} i1=1 i3={(c_zero/c_f0)**2} distortion={cubic}
Bsupply VDD VSS I = ({supply}*v(awake) + {standby}*(1-v(awake)))*min(1,v(VDD)/1.5)
.ends nb_cascade

* a pair unit of known gm over its tail, 6 per volt, for the swing's replica
.subckt nb_unit INP INN DP DN DUMMY_P DUMMY_N VCM VBN EN ENB VSS
BP DP VSS I = 50n + 0.3u*(v(INP)-v(INN))
BN DN VSS I = 50n - 0.3u*(v(INP)-v(INN))
.ends nb_unit

.subckt nb_bias VDD VSS IB SLEEP SLEEPB TEN0 TEN1 TEN2 TEN3
Ib VDD IB 1u
.ends nb_bias
