* ideal stand-in for nb_bias, for testing the bias bench only
* The output current ramps up from bias_on, may dip to dip_depth of its level at dip_at, and may drift by bias_drift by 150 us.
.subckt nb_bias VDD VSS IB SLEEP SLEEPB TEN0 TEN1 TEN2 TEN3
+ params: bias_on=20u bias_rise=1u bias_level=1u dip_at=100u dip_depth=1 bias_drift=0
I_bias VSS IB pwl(0 0 {bias_on} 0 {bias_on+bias_rise} {bias_level} {dip_at} {bias_level}
+ {dip_at+0.5u} {dip_depth*bias_level} {dip_at+1u} {bias_level} 150u {bias_level*(1+bias_drift)})
.ends nb_bias
