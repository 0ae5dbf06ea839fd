Design review
=============

The plan was reviewed before design work by reading it against the specification, and again later by a second reading. Each row below is a failing case that the reviewers worked through with numbers, the fix taken, and the bench or run that now covers it. No limit of the specification was eased to close a case.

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
