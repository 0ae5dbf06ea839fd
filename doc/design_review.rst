Design review
=============

The plan was reviewed before design work by reading it against the specification, and again later by a second reading. Each row below is a failing case that the reviewers worked through with numbers, the fix taken, and the bench or run that now covers it. No limit of the specification was eased to close a case. The last eight rows come from the review of the sixth-order elliptic cascade's plan, and their runs are those of its first step, on schematic sections with the drawn bias and decode at the three corners. Their figures come from `signoff run signoff/cascade.toml` in the whole CI run on commit 7cb02e4 and from `make sections` on commit 741b816. Where a row's run belongs to the next step, with the drawn cascade, it says so.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The constant-gm law without the body effect of M2 (slope factor n of 1.27 to 1.29) put f0 at code 15 between 79 and 87 kHz for R = 90 kOhm, at or under the 85 kHz floor.
     - Serious
     - The law is written with n, R starts near 75 kOhm and is set from a tt simulation of the whole filter.
     - codes at tt (f0_code0, f0_code15)
   * - A fast-unit ratio of 4 in Gm0 and Gm1 moves the active-resistor crossover into Gm0's mirror poles and leaves 10 to 46 degrees of phase margin.
     - Serious
     - A ratio of 2 (ten fast units of twice the W/L and current). Gm0 may drop its spare branches if the margin needs it.
     - loop at every corner (gm0_loop_margin), ac (bp_q)
   * - The 3% agreement of the model had no budget. Capacitance outside the block simulations and excess phase could move the core's f0 by more than 5% against the model.
     - Serious
     - The model takes C2 and C3 from the extracted core and each integrator's excess phase from the OTA simulation at the same corner. What it still leaves out is budgeted at 1.5%.
     - model at every corner (model_agreement, 0.29 % to 0.51 %)
   * - With idle tails dumped to VDD, the loads and mirrors of Gm3 carry a quarter of their current at code 0, and the low-pass gain mismatch grows to about 1.5 dB at 3 sigma.
     - Serious
     - Idle tails are steered into a dummy pair per unit whose gates sit at VCM and whose drains join the load mirror drains below the cascodes, so every code carries the same mirror current. The gain bench runs at code 0, where the output mirrors' offset currents also come nearest to Gm3's range.
     - dcgain with 40 mismatch samples (lp_dc_gain)
   * - Headroom was budgeted with high resistance at the slow corner, where the constant-gm current is lowest. With low resistance the pair sources fall and the tail's saturation voltage grows, which uses up the 50 mV spare.
     - Serious
     - slow_cold is ss, 1.6 V, -40 C with low resistance and low capacitance. Load overdrive is at most 0.4 V and the tail is sized at that corner.
     - every bench at slow_cold, in particular tran with the tone applied (lp_thd, function_corners)
   * - Reading an output current as the voltage over its 10 kOhm load moves every output by about 1 dB at the resistor corners.
     - Minor
     - Every bench reads each load current through a 0 V source in series with the load.
     - every bench, function_corners at both extreme corners
   * - VCM present before VDD forward-biases the PMOS drains tied to it while VDD is below about 0.3 V.
     - Minor
     - The start-up and tran benches hold VCM at 0.9 V from t = 0 while VDD ramps.
     - startup at every corner (bias_startup), tran (function_corners)
   * - A swap of Gm2's second in-phase and inverted outputs turns the all-pass output into a plain copy of the input. Every magnitude, f0, Q and THD figure still passes.
     - Serious
     - The ac and tran benches also compare each output's phase with the signed output table, at f0/2, f0 and 2 f0 and at the tone. The rows phase_typical and phase_corners hold the worst phase error to 10 degrees.
     - ac at tt (phase_typical), tran at every corner (phase_corners), measurement cases ac_allpass_sign and tran_lowpass_sign
   * - The constant-gm current and the mirror overdrive peak at 85 C, not at -40 C, so DP falls towards the pair at ss, 1.6 V, 85 C with low resistance, a point that no locked corner visits with a signal.
     - Serious
     - Headroom is checked at that crossing as well as at slow_cold, and the crossing is kept as two rows of the project's own.
     - tran and ac at slow_cold moved to 85 C (lp_thd_ss_hot, bp_q_ss_hot)
   * - At code 0 Gm3's range is five unit tails, and the DC current that it must cancel at V0 had a sigma of 183 nA to 271 nA, so one sample in 200 at tt and one at slow_cold lost the low-pass output (gain below -100 dB) while the locked 40-sample row passed.
     - Serious
     - Every PMOS mirror device has its own res_high_po source resistor, with W/L raised so that the drop from VDD to DP does not grow, and the NMOS sink mirrors are larger. The range is now 5.0 to 5.5 sigma at tt, slow_cold and fast_hot (doc/notes/offset-code0.md).
     - dcgain with 200 samples at tt (lp_dc_gain_200), make dcgain-corners at slow_cold and fast_hot, make offset
   * - The mirror poles near 20 MHz lag each integrator by about 1.1 degrees at 100 kHz, which left function_typical at 0.72 dB of its 1 dB before layout, and the degenerated mirrors raised it to 0.89 dB.
     - Moderate
     - A res_high_po in series with each MIM capacitor adds a lead that grows with frequency like the lag, l=4 for the schematic and l=6 for the drawn core's wiring. On the extracted core function_typical is 0.48 dB and core_function at most 0.62 dB, so both keep at least 0.38 dB of margin.
     - ac at tt (function_typical), core at every corner (core_function)
   * - Degeneration at an equal drop was said to halve a mirror's offset current, but 2I·ΔVth/(Vov + 2·Vr) gives 0.75 for that swap, which leaves 3.2 to 3.7 sigma.
     - Serious
     - Degeneration takes most of the drop, Gm0's mirrors are degenerated too, and the NMOS sinks are larger. The figure is measured, not taken from the formula.
     - make offset at tt, slow_cold and fast_hot, dcgain with 200 samples (lp_dc_gain_200)
   * - Long drawn rows sink the mirror poles, and a loop bench of schematic OTAs would read Gm0's phase margin 5 to 10 degrees optimistic.
     - Serious
     - Each OTA's units sit in a compact block fed from a central spine, and Gm0's inverting gates come out of the core as V0SENSE, so the loop bench breaks the loop outside the extracted core. The drawn DP and DN nodes still carry 22 fF to 49 fF against the 15 fF budget, so that budget stays in signoff/pending, and the series resistors cancel the extra lag.
     - loop at every corner on the extracted core (gm0_loop_margin), ac and core (function_typical, core_function)
   * - The model could not produce the records assigned to it. With a constant Gm it has no distortion, so a THD sweep on it shows nothing where the transistors give -36 dBc at code 0. It had no term for the series resistor's lead, and a sum of extracted capacitors misses about 0.4 pF of Gm2 gate capacitance, about 2 % of f0 against the 1.5 % budget.
     - Serious
     - Each transconductor output is a table of its large-signal transfer from block simulations behind a first-order lag for its excess phase, and each integrator is that current into R + 1/(sC), with R and C taken from the AC admittance of V1 and V2 in the extracted core. The model's THD is compared with the transistor runs at codes 15 and 0 before any sweep relies on it (doc/notes/model.md).
     - model at every corner (model_agreement), make model-test, make model-records
   * - The code-0 offset budget ignored the signal. At code 0 Gm3's tail is 0.55 uA to 0.62 uA and the 0.3 uA tone takes about half of it, so with the offset sigma at a fifth of the range a part at 3 sigma steers Gm3 fully at the tone's peak.
     - Serious
     - The datasheet gives the usable input at each code as Gm3's tail less 3 sigma of the DC current at V0, 270 nA to 292 nA at code 0. With that current forced into V0 in either direction and a tone of the usable input, the low-pass output held at every corner on the extracted core.
     - make linearity (forced-current check), doc/notes/linearity.md
   * - The input range scales with the code, so the 0.3 uA tone gives -40.1 dBc at tt and -35.4 dBc at fast_hot at code 0, against -60.5 dBc or better at code 15. The specification sets THD at code 15 only.
     - Moderate
     - No circuit change, since the range follows from running every pair at one overdrive. The datasheet gives THD at 0.3 uA and the input for -40 dBc at codes 0, 5, 10 and 15 at every corner (239 nA to 328 nA at code 0).
     - make linearity on the extracted core, doc/notes/linearity.md
   * - In power-down nothing held V0. With every tail off, the 0.3 uA tone from a source with 10 MOhm in parallel would drive V0 to the drain junctions, put up to 2.4 V across the devices on V0, return part of the tone into VDD where it hides the standby leakage, and inject its negative half into the substrate.
     - Serious
     - A clamp in nb_core (XCLAMPN and XCLAMPP, driven by SLEEP and SLEEPB) ties IIN to VCM in power-down, drawn in the core. The standby bench prints V0's extremes and the supply current with the tone on and off. V0 stays within 7 mV of VCM and the supply current is the same to four digits with and without the tone at every corner (doc/notes/power-down.md).
     - standby at every corner (standby_current), loop and core on the extracted core with the clamp in place
   * - The trim range assumed f0 ∝ 1/R, while gm follows R^-0.84 near 84.6 kOhm. TRIM 0 at slow_cold then left f0 about 1 kHz inside the ±5% row, and about one slow_cold part in five above it.
     - Serious
     - The range is sized with gm ∝ R^-0.84 from the widest f0 at 27 C plus 3 sigma of f0 mismatch, R from 1.43 to 0.71 times 84.6 kOhm in steps of one segment (about 4 kOhm). At slow_cold TRIM 0 gives 96.96 kHz, and in 40 mismatch samples at slow_cold and fast_hot every part found a code within 100 kHz ±5% (doc/notes/trim.md).
     - trim at every corner (trim_f0_error, trim_steps, trim_steps_max), make trim-mismatch
   * - Trimming a high-f0 part lowers every current, and with it Gm3's code-0 range faster than the sigma of the DC current at V0, because the mirrors' degeneration drop falls with the current. By hand the margin fell from 5.0 to 3.6 to 3.9 sigma at slow_cold's trimmed code, while every offset and dcgain run was judged at the default code only.
     - Serious
     - The code-0 budget is judged at each corner's trimmed code (TRIM 1 at slow_cold, the default 9 at tt and fast_hot) and at TRIM 0. At slow_cold and TRIM 1 the range is 425 nA to 450 nA against a sigma of 103 nA, 4.1 to 4.4 sigma, and no sample of 200 leaves -1 dB to 1 dB (-0.40 dB to +0.19 dB). At TRIM 0 the margin is 4.1 to 4.4 sigma at every corner. No cell change was needed. The datasheet gives the usable input at code 0 against the trim code (doc/notes/offset-code0.md).
     - make offset and make dcgain-corners at the default and trimmed codes, dcgain with 200 samples at TRIM 0 (lp_dc_gain_trim0)
   * - The top of the trim at ss, 1.6 V, 85 C with low resistance sets 2.7 uA of bias current, 1.8 times the current for which the core's headroom was set, and f0 there falls 17.07% from -40 C to 85 C against the 15% of bp_f0_drift_trim.
     - Moderate
     - No slow_cold part takes that code, but the row holds the whole range. Four attempts on the schematic found that the mirror degeneration sets this drift and the code-0 margin in opposite directions, and the fifth took l=132 instead of l=150 into the drawn core. On the extracted blocks the drift is 11.06% at worst and the code-0 margin at least 4.06 sigma at every trimmed code and at TRIM 0. The unit tails keep only about 20 mV of headroom at TRIM 15 at that crossing, recorded in doc/notes/trim.md, where no trimmed part runs.
     - drift at TRIM 0 and 15 at every corner (bp_f0_drift_trim), make offset and make dcgain-corners at the trimmed codes and TRIM 0
   * - IIN is V0 itself, and nothing bounded what the chip adds at the pin. By hand 1 pF there moves the V0 pole from about 10 MHz to 1.5 MHz and raises Q at fast_hot to about 1.10, and 1 fF from IIN into an output route moves the low-pass output at 10·f0 by about 0.4 dB.
     - Minor
     - IIN has its own stretch of the bottom edge between two VSS shapes, and the macro's routes add no coupling from it to any output. The datasheet allows at most 0.3 pF on IIN and 0.1 fF from IIN to any output outside the macro, and the top bench loads IIN with 0.3 pF. 0.3 pF raises Q by about 0.01 and top_function from 0.60 dB to 0.76 dB at fast_hot, and 1.4 pF fails it at every corner (doc/notes/macro-layout.md).
     - top at every corner (top_function), the same bench against the capacitance on IIN
   * - The 15 fF wiring budget of the mirror nodes cannot be met by floorplan alone, because each array spine and each OTA's mirror gates hold about 25 fF before any channel wiring.
     - Minor
     - The macro keeps the core's floorplan and lays the bias and the decode under the MIM array, away from every mirror node, so the drawn DP and DN nodes keep 22 fF to 49 fF and wiring_budget stays in signoff/pending with that figure. The figures that the budget protects are judged instead: the function rows keep at least 0.2 dB of margin on the extracted blocks. No bench reads the mirror poles on the extracted core; by hand Gm3's DP pole is near 13 MHz before the series resistor cancels its lag (doc/notes/macro-layout.md).
     - ac (function_typical), core (core_function) and top (top_function) at every corner on extracted layout
   * - nb_top.spice instantiated nb_top_wires, ideal capacitors that LVS of the drawn macro cannot match.
     - Minor
     - nb_top lost them. The benches that join the extracted blocks through the schematic nb_top load each output with its route from the extracted macro, 1.3 fF to 10.2 fF against the 200 fF estimated before, and the input with 5.0 fF (benches/routes.spice, doc/notes/macro-layout.md). top.toml's LVS matches the drawn macro against the schematic.
     - top (LVS of nb_top), every biquad row
   * - At code 0 the 0.3 uA tone drives section B's Gm3 to 74% of its tail, where the single section at 61% already gives -35 dBc to -40 dBc, and normalising at C's output would put A's and C's OTAs at 63% to 73% as well.
     - Serious
     - The whole 15.4 dB of normalisation is taken at B's output tap, 0.34 of one of Gm2's two loads (0.17 of I2), and B runs at twice the single section's Gm and C. With the tone anywhere from 0.1 to 10 times the centre, B's Gm3 peaks at 35.6% to 42.9% of its tail at code 0 and A's and C's integrators at 11.6% or less. THD at the centre is -55.0 dBc to -60.2 dBc at code 15 and -46.1 dBc to -50.8 dBc at code 0.
     - cascade_tran at every corner (cascade_thd, and its swing and code-0 prints)
   * - With 1% sigma of f0 and 3% of Q in each section, the worst of 200 draws reaches 1.73 dB to 2.16 dB of ripple against 2 dB, mostly from f0 mismatch between sections.
     - Serious
     - nb_cascade has one tail reference diode for all three sections, so the IB mirror moves the whole band and the trim takes it out. All MIM units in one common-centroid array, and the 200-sample run, come with the drawn cascade.
     - cascade_ripple at every corner, nominal only (0.58 dB to 1.18 dB); the 200 samples belong to the next step
   * - Section C's excess-phase spread over corners is about 0.03 rad against 0.008 rad, and after trim the series resistor's lead follows Rs·C while the mirror lag follows the trimmed current.
     - Serious
     - Each series element of A and C is two res_high_po in series, the part for mirror lag and the part for the V0 and pair lags, so that the first can become a triode pfet_01v8_lvt gated from a replica of the load diode without moving anything else. The triode device and the trim bench's print of Q_A and Q_C at each trimmed code come with the next step.
     - cascade_ripple at every corner (1.18 dB at slow_cold, code 15); the Q print at the trimmed codes belongs to the next step
   * - At the plan's floor of Gm·Rout = 50 at code 0 the integrators' loss takes 10% to 16% off Q_A and Q_C, which a lead cannot cancel.
     - Serious
     - The integrating copies were measured rather than resized. Gm·Rout is about 760 at code 15 and 190 (A) to 200 (C) at code 0, so Q falls by 2.8% in A and 2.4% in C from code 15 to code 0, and the series elements set Q at code 15 as far above 3.83 as the loss puts it below at code 0. The ripple row is judged at codes 0 and 15. The headroom check at ss, 1.6 V, 85 C with low resistance comes with the next step (doc/notes/section-a.md, doc/notes/section-c.md).
     - cascade_ripple and cascade_ripple_typical at codes 0 and 15, section benches (`make sections`)
   * - Half-gm units by a longer pair would need L = 39 um and at least double the pair's lag.
     - Serious
     - Gm ratios are whole devices at today's density. Gm2 keeps today's unit, Gm3 of A and C is nb_gm_tuned_double (two pair units at each place, two OTAs joined at every port), and B keeps Gm2 = Gm3. C2/C3 takes the rest of Q² in counts of MIM units, 107 and 14 in A, 45 and 23 in B, 35 and 4.6 in C, about 286 pF in all. C's C3 needs a part unit of 25 um by 15 um, because V2's gate capacitance is a large share of it.
     - section benches (`make sections`); cascade_area belongs to the drawn cascade
   * - IIN is B's V0, and the 0.3 pF that nb_top's datasheet allows on it moves B's lag by 0.014 rad.
     - Minor
     - B has a lag budget of its own that includes IIN. The cascade benches load IIN with nothing beyond the bench's source, and the capacitance allowed on IIN comes with the cascade's datasheet in the next step.
     - not run yet; belongs to the next step
   * - nb_cascade had a PD pin and no wake row, and at code 0 A's capacitors slew for about 120 us and ring with an 83 us time constant.
     - Minor
     - cascade_wake, at most 400 us at every corner. A first cut left V1 and V2 floating in power-down and took 550 us at tt, so each section now ties V1 and V2 to VCM in power-down, as it ties V0, and every wake starts from an empty state (doc/notes/cascade.md). The wake takes 60 us to 200 us.
     - cascade_wake at every corner
   * - The notch sums take Gm1's branch, which carries the V0 and Gm1 lags without a lead, about 0.05 rad at 310 kHz in C and about 2 dB of the 7.5 dB margin on the third harmonic.
     - Minor
     - cascade_harmonic is judged at every corner. A first cut also returned the sections' spare outputs to VCM, whose signal current crossed the pin's resistance and left 38.3 dB. They now go to VSS (doc/notes/cascade.md), and the third harmonic lies 47.1 dB to 51.6 dB below the centre.
     - cascade_ac at every corner (cascade_harmonic, cascade_stopband)
