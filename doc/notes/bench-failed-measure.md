# Benches that printed a figure after a failed measurement

The codes bench kept its smallest step in a control variable that started at 1000 %. When the band-pass output was missing, every meas of the sweep failed, nothing lowered the variable, and the bench still printed `f0_min_step_pct = 1000`, which passes the monotonicity row. The drift bench had the same hazard, because its worst deviation starts at 0 and a failed meas leaves it there, which passes the drift rows.

## Cause

ngspice keeps vectors per plot. A meas that fails inside a loop leaves no vector in the new plot, the lines that use it fail quietly, and the running worst keeps its starting value.

## Fix

Each sweep counts the points whose edges were found. The codes bench prints its step only after 16 centres and the drift bench only after 3, and the tran bench stops before its tone when the band-pass centre was not found. The measurement cases codes_no_bandpass, drift_no_bandpass and tran_no_bandpass run each bench on a stand-in with no band-pass output and require the figure to be missing. They failed before the fix and pass after it (`python3 tests/run_measure_tests.py`).

## The ac and core benches

The ac bench had the same hazard in its worst error. With no band-pass output, bp_f0_khz and bp_q were missing but `worst_error_db = 0` was still printed, which passes function_typical. The case core_no_bandpass found it when the core bench began to share the ac bench's measurement (benches/ideal_error.spice). Both edges now start at zero before their meas, and no figure is printed unless both were found with the upper edge above the lower. core_no_bandpass failed before the fix and passes after it, and ac_no_bandpass now also sees no worst error.
