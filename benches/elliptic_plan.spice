* the plan's sixth-order elliptic band-pass, each section's f0 and zero over the centre
* Section B has its zeros at 0 and infinity, A and C one pair each on the imaginary axis.
.param plan_b_f0=1 plan_b_q=1.39
.param plan_a_f0=0.588 plan_a_q=3.83 plan_a_zero=0.323
.param plan_c_f0=1.702 plan_c_q=3.83 plan_c_zero=3.095
.csparam plan_b_f0={plan_b_f0}
.csparam plan_b_q={plan_b_q}
.csparam plan_a_f0={plan_a_f0}
.csparam plan_a_q={plan_a_q}
.csparam plan_a_zero={plan_a_zero}
.csparam plan_c_f0={plan_c_f0}
.csparam plan_c_q={plan_c_q}
.csparam plan_c_zero={plan_c_zero}
