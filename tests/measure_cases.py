CASES = [
    # known answers on the ideal biquad
    {"name": "ac_ideal", "bench": "ac", "expect": {
        "bp_f0_khz": (99.5, 100.5), "bp_q": (0.99, 1.01),
        "worst_error_db": (0, 0.05), "worst_phase_error_deg": (0, 1)}},
    {"name": "ac_q_two", "bench": "ac", "params": {"gm2_scale": 0.5, "gm3_scale": 2}, "expect": {
        "bp_f0_khz": (99, 101), "bp_q": (1.96, 2.04), "worst_error_db": (0, 0.05)}},
    {"name": "ac_code_low", "bench": "ac", "params": {"weight3": 0}, "expect": {
        "bp_f0_khz": (59.5, 60.5)}},

    # output sign slips
    {"name": "ac_allpass_sign", "bench": "ac", "params": {"bp_sign": -1, "ap_i2_sign": 1}, "expect": {
        "worst_error_db": (0, 0.05), "worst_phase_error_deg": (170, 180)}},
    {"name": "ac_lowpass_sign", "bench": "ac", "params": {"lp_sign": -1}, "expect": {
        "worst_phase_error_deg": (170, 180)}},
    {"name": "tran_lowpass_sign", "bench": "tran", "params": {"lp_sign": -1}, "expect": {
        "worst_phase_error_deg": (170, 180), "worst_error_db": (0, 0.05)}},

    # distortion of known size
    {"name": "tran_ideal", "bench": "tran", "expect": {
        "lp_thd_dbc": (-200, -80), "worst_error_db": (0, 0.05), "worst_phase_error_deg": (0, 1)}},
    {"name": "tran_cubic", "bench": "tran", "params": {"lp_cubic": 0.04}, "expect": {
        "lp_thd_dbc": (-40.3, -39.3), "worst_error_db": (0.2, 0.35)}},
    {"name": "tran_cubic_double", "bench": "tran", "params": {"lp_cubic": 0.08}, "expect": {
        "lp_thd_dbc": (-34.4, -33.4)}},

    # tuning span and the smallest step, with the worst step early and late
    {"name": "codes_ideal", "bench": "codes", "expect": {
        "f0_code0_khz": (24.8, 25.2), "f0_code15_khz": (99.5, 100.5), "f0_min_step_pct": (5.1, 5.4)}},
    {"name": "codes_flat_early", "bench": "codes", "params": {"weight0": 0}, "expect": {
        "f0_min_step_pct": (-0.2, 0.2)}},
    {"name": "codes_dip_late", "bench": "codes", "params": {"weight3": 7}, "expect": {
        "f0_min_step_pct": (-0.2, 0.2), "f0_code15_khz": (94.5, 95.5)}},

    # process trim: the chosen code below and above 100 kHz, the extreme steps early and late, a fall, lost codes
    {"name": "trim_ideal", "bench": "trim", "params": {"trim_ratio": 1.04}, "expect": {
        "trim_code": (9, 9), "trim_f0_error_pct": (0, 0.1), "trim_min_step_pct": (3.9, 4.1),
        "trim_max_step_pct": (3.9, 4.1), "f0_at_trim0": (69.8, 70.7), "f0_at_trim15": (125.9, 127.2)}},
    {"name": "trim_chosen_low", "bench": "trim", "params": {"trim_ratio": 1.05, "trim_centre": 3.3}, "expect": {
        "trim_code": (3, 3), "trim_f0_error_pct": (1.35, 1.55), "trim_f0_khz": (98.45, 98.65)}},
    {"name": "trim_chosen_high", "bench": "trim", "params": {"trim_ratio": 1.05, "trim_centre": 12.6}, "expect": {
        "trim_code": (13, 13), "trim_f0_error_pct": (1.87, 2.07), "trim_f0_khz": (101.87, 102.07)}},
    {"name": "trim_steps_early", "bench": "trim", "params": {"trim_ratio": 1.04, "trim_bump_code": 1, "trim_bump": 0.98},
     "expect": {"trim_min_step_pct": (1.82, 2.02), "trim_max_step_pct": (6.02, 6.22)}},
    {"name": "trim_steps_late", "bench": "trim", "params": {"trim_ratio": 1.04, "trim_bump_code": 14, "trim_bump": 1.02},
     "expect": {"trim_min_step_pct": (1.86, 2.06), "trim_max_step_pct": (5.98, 6.18)}},
    {"name": "trim_fall", "bench": "trim", "params": {"trim_ratio": 1.04, "tweight3": 6}, "expect": {
        "trim_min_step_pct": (-3.95, -3.75), "trim_max_step_pct": (3.9, 4.1), "trim_code": (11, 11)}},
    {"name": "trim_code_lost", "bench": "trim", "params": {"trim_ratio": 1.04, "trim_bump_code": 5, "trim_bump": 100},
     "expect": {"f0_at_trim4": (81.7, 82.7), "trim_code": None, "trim_f0_error_pct": None, "trim_min_step_pct": None,
                "trim_max_step_pct": None}},
    {"name": "trim_no_bandpass", "bench": "trim", "params": {"bp_sign": 0}, "expect": {
        "trim_code": None, "trim_f0_error_pct": None, "trim_min_step_pct": None, "trim_max_step_pct": None}},
    {"name": "trim_switch_share", "bench": "trim_switch", "stand_in": ["ideal_trim_chain.spice"], "expect": {
        "trim_chain_mv": (90.1, 90.4), "trim_switch_share_pct": (0.262, 0.267), "trim_switch_worst_drop_uv": (59.7, 60.2),
        "trim_switch_ohm_bottom": (20, 60)}},
    {"name": "trim_switch_no_current", "bench": "trim_switch", "stand_in": ["ideal_trim_chain.spice"],
     "params": {"chain_current": 0}, "expect": {"trim_switch_share_pct": None, "trim_switch_worst_drop_uv": None}},

    # drift with the worst end hot or cold
    {"name": "drift_ideal", "bench": "drift", "expect": {"f0_drift_pct": (0, 0.05)}},
    {"name": "drift_hot", "bench": "drift", "params": {"tc_hot": 0.002}, "expect": {
        "f0_drift_pct": (11.3, 11.9)}},
    {"name": "drift_cold", "bench": "drift", "params": {"tc_cold": 0.002}, "expect": {
        "f0_drift_pct": (13.1, 13.7)}},

    # gain and power of known size
    {"name": "dcgain_ideal", "bench": "dcgain", "expect": {"lp_dc_gain_db": (-0.05, 0.05)}},
    {"name": "dcgain_double", "bench": "dcgain", "params": {"lp_sign": 2}, "expect": {
        "lp_dc_gain_db": (5.95, 6.1)}},
    {"name": "power_known", "bench": "power", "expect": {"power_uw": (62, 64)}},

    # power-down: a known standby current and leak, V0 held by the clamp, and a known wake delay
    {"name": "standby_known", "bench": "standby", "params": {"standby": "50n"}, "expect": {
        "standby_ua_tone_on": (0.049, 0.051), "standby_ua_tone_off": (0.049, 0.051),
        "standby_hp_na_tone_on": (0, 0.01), "standby_v0_min_tone_on": (0.893, 0.895),
        "standby_v0_max_tone_on": (0.905, 0.907), "standby_v0_min_tone_off": (0.899, 0.901)}},
    {"name": "standby_double", "bench": "standby", "params": {"standby": "100n"}, "expect": {
        "standby_ua_tone_on": (0.099, 0.101), "standby_ua_tone_off": (0.099, 0.101)}},
    {"name": "standby_leak_out", "bench": "standby", "params": {"standby_lp": "5n"}, "expect": {
        "standby_lp_na_tone_off": (4.95, 5.05), "standby_bp_na_tone_off": (0, 0.01)}},
    {"name": "standby_leak_in", "bench": "standby", "params": {"standby_lp": "-5n"}, "expect": {
        "standby_lp_na_tone_off": (4.95, 5.05)}},
    {"name": "wake_ideal", "bench": "wake", "expect": {"wake_us": (35, 45), "wake_pulse_us": (35, 45)}},
    {"name": "wake_late", "bench": "wake", "params": {"wake_delay": "100u"}, "expect": {
        "wake_us": (135, 145), "wake_pulse_us": (135, 145)}},
    {"name": "wake_never", "bench": "wake", "params": {"wake_delay": "1000u"}, "expect": {
        "wake_us": (999, 1001)}},
    {"name": "wake_no_bandpass", "bench": "wake", "params": {"bp_sign": 0}, "expect": {
        "wake_us": None, "wake_pulse_us": None}},

    # supply rejection: known couplings from VDD into each output, in both orders
    {"name": "supply_known", "bench": "supply", "params": {"supply_lp": "2u", "supply_bp": "5u", "supply_hp": "0.5u"}, "expect": {
        "supply_lp_1khz_ua_per_v": (1.98, 2.02), "supply_bp_f0_ua_per_v": (4.95, 5.05), "supply_hp_1mhz_ua_per_v": (0.495, 0.505)}},
    {"name": "supply_reversed", "bench": "supply", "params": {"supply_lp": "0.5u", "supply_bp": "5u", "supply_hp": "2u"}, "expect": {
        "supply_lp_1khz_ua_per_v": (0.495, 0.505), "supply_hp_1mhz_ua_per_v": (1.98, 2.02)}},
    {"name": "supply_none", "bench": "supply", "expect": {
        "supply_lp_1khz_ua_per_v": (0, 1e-6), "supply_bp_f0_ua_per_v": (0, 1e-6), "supply_hp_1mhz_ua_per_v": (0, 1e-6)}},
    {"name": "supply_no_bandpass", "bench": "supply", "params": {"bp_sign": 0, "supply_lp": "2u"}, "expect": {
        "supply_lp_1khz_ua_per_v": None, "supply_bp_f0_ua_per_v": None, "supply_hp_1mhz_ua_per_v": None}},

    # missing or broken inputs must give no figure
    {"name": "ac_no_bandpass", "bench": "ac", "params": {"bp_sign": 0}, "expect": {
        "bp_f0_khz": None, "bp_q": None, "worst_error_db": None}},
    {"name": "codes_no_bandpass", "bench": "codes", "params": {"bp_sign": 0}, "expect": {
        "f0_min_step_pct": None}},
    {"name": "drift_no_temperature_step", "bench": "drift", "edit": [("benches/drift_sweep.spice", "option temp=$temperature", "option temp=27")],
     "expect": {"f0_drift_pct": None}},
    {"name": "drift_no_bandpass", "bench": "drift", "params": {"bp_sign": 0}, "expect": {"f0_drift_pct": None}},
    {"name": "tran_no_bandpass", "bench": "tran", "params": {"bp_sign": 0}, "expect": {
        "worst_error_db": None, "lp_thd_dbc": None}},
    {"name": "tran_no_lowpass", "bench": "tran", "params": {"lp_sign": 0}, "expect": {"lp_thd_dbc": None}},

    # code-0 range of Gm3, with the offset pushing one way
    {"name": "range_known", "bench": "offset_range", "params": {"gm3_limit": "500n"}, "expect": {
        "code0_range_source_na": (425, 500), "code0_range_sink_na": (425, 500)}},
    {"name": "range_offset", "bench": "offset_range", "params": {"gm3_limit": "500n", "gm3_offset": "100n"}, "expect": {
        "code0_range_source_na": (325, 400), "code0_range_sink_na": (525, 600)}},
    {"name": "range_no_lowpass", "bench": "offset_range", "params": {"lp_sign": 0}, "expect": {
        "code0_range_source_na": None, "code0_range_sink_na": None}},

    # the DC current at V0, each output's sign and count
    {"name": "offset_gm0", "bench": "offset", "stand_in": ["ideal_blocks.spice"],
     "params": {"resistor_op1": "100n"}, "expect": {"code0_need_na": (99, 101)}},
    {"name": "offset_gm1_sign", "bench": "offset", "stand_in": ["ideal_blocks.spice"],
     "params": {"fixed_on1": "100n"}, "expect": {"code0_need_na": (-101, -99)}},
    {"name": "offset_tuned_twice", "bench": "offset", "stand_in": ["ideal_blocks.spice"],
     "params": {"tuned_on1": "50n", "tuned_op1": "-30n"}, "expect": {"code0_need_na": (69, 71)}},
    {"name": "offset_no_gm3_output", "bench": "offset", "stand_in": ["ideal_blocks.spice"],
     "edit": [("benches/offset.sp", "Vo3n o3n cm 0", "")], "expect": {"code0_need_na": None}},

    # the drawn core's bench on the ideal biquad
    {"name": "core_ideal", "bench": "core", "stand_in": ["ideal_top.spice", "ideal_core.spice"], "expect": {
        "bp_f0_khz": (99.5, 100.5), "worst_error_db": (0, 0.05)}},
    {"name": "core_no_bandpass", "bench": "core", "stand_in": ["ideal_top.spice", "ideal_core.spice"],
     "params": {"bp_sign": 0}, "expect": {"worst_error_db": None}},

    # Gm0 loop margin with one known pole, and with no loop at all
    {"name": "loop_one_pole", "bench": "loop", "stand_in": ["ideal_loop_core.spice"], "expect": {
        "crossover_mhz": (1.95, 2.05), "phase_margin_deg": (88.5, 90.5)}},
    {"name": "loop_two_poles", "bench": "loop", "stand_in": ["ideal_loop_core.spice"],
     "params": {"loop_pole": "2meg"}, "expect": {
        "crossover_mhz": (1.52, 1.62), "phase_margin_deg": (50.8, 52.8)}},
    {"name": "loop_no_gain", "bench": "loop", "stand_in": ["ideal_loop_core.spice"],
     "params": {"loop_gm": "1p"}, "expect": {"phase_margin_deg": None}},

    # datasheet decks: the written responses, and f0 against temperature with the worst end hot or cold
    {"name": "responses_ideal", "bench": "responses", "expect": {
        "bp_f0_khz_code0": (24.8, 25.2), "bp_f0_khz_code15": (99.5, 100.5),
        "bp_peak_db_code15": (-0.05, 0.05), "lp_1khz_db_code15": (-0.05, 0.05)}},
    {"name": "responses_no_bandpass", "bench": "responses", "params": {"bp_sign": 0}, "expect": {
        "bp_f0_khz_code0": None, "bp_f0_khz_code15": None}},
    {"name": "temperature_ideal", "bench": "temperature", "expect": {"f0_change_worst_pct": (0, 0.05)}},
    {"name": "temperature_hot", "bench": "temperature", "params": {"tc_hot": 0.002}, "expect": {
        "f0_change_worst_pct": (11.3, 11.9)}},
    {"name": "temperature_cold", "bench": "temperature", "params": {"tc_cold": 0.002}, "expect": {
        "f0_change_worst_pct": (13.1, 13.7)}},
    {"name": "temperature_fixed_hot", "bench": "temperature_fixed",
     "stand_in": ["ideal_top.spice", "ideal_core.spice", "ideal_decode.spice"], "params": {"tc_hot": 0.002},
     "expect": {"f0_change_worst_pct": (11.3, 11.9)}},
    {"name": "temperature_no_step", "bench": "temperature",
     "edit": [("benches/temperature_sweep.spice", "option temp=$temperature", "option temp=27")],
     "expect": {"f0_change_worst_pct": None}},
    {"name": "temperature_no_bandpass", "bench": "temperature", "params": {"bp_sign": 0}, "expect": {
        "f0_change_worst_pct": None}},

    # noise of the ideal filter: the 10 kOhm load's own thermal noise, 1.29 pA/sqrt(Hz) at 27 C
    {"name": "noise_ideal", "bench": "noise", "expect": {
        "lp_density_pa_10khz": (1.25, 1.33), "lp_density_pa_100khz": (1.25, 1.33)}},
    # decode levels: a known shift on one line read in both orders, a line stuck at VSS, a short run, a wrong input
    {"name": "decode_ideal", "bench": "decode", "stand_in": ["ideal_decode_levels.spice"], "expect": {
        "worst_level_mv": (0, 0.001)}},
    {"name": "decode_shift_early", "bench": "decode", "stand_in": ["ideal_decode_levels.spice"],
     "params": {"en0_shift": 0.07, "tenb3_shift": 0.03}, "expect": {"worst_level_mv": (69.9, 70.1)}},
    {"name": "decode_shift_late", "bench": "decode", "stand_in": ["ideal_decode_levels.spice"],
     "params": {"en0_shift": 0.03, "tenb3_shift": -0.07}, "expect": {"worst_level_mv": (69.9, 70.1)}},
    {"name": "decode_sleep_stuck", "bench": "decode", "stand_in": ["ideal_decode_levels.spice"],
     "params": {"sleep_gain": 0}, "expect": {"worst_level_mv": (1799, 1801)}},
    {"name": "decode_short_run", "bench": "decode", "stand_in": ["ideal_decode_levels.spice"],
     "edit": [("benches/decode.sp", "let stop = steps*step", "let stop = 0.5*steps*step")],
     "expect": {"worst_level_mv": None}},
    {"name": "decode_input_late", "bench": "decode", "stand_in": ["ideal_decode_levels.spice"],
     "edit": [("benches/decode.sp", "pulse(0 {vdd} {16*step}", "pulse(0 {vdd} {17*step}")],
     "expect": {"worst_level_mv": None}},

    # bias start-up: the band is entered at 90% of a linear 1 us rise, and re-entered after a dip
    {"name": "bias_known", "bench": "bias", "stand_in": ["ideal_bias.spice"], "expect": {
        "startup_us": (20.85, 20.95), "ib_final_ua": (0.99, 1.01)}},
    {"name": "bias_late", "bench": "bias", "stand_in": ["ideal_bias.spice"], "params": {"bias_on": "40u"}, "expect": {
        "startup_us": (40.85, 40.95)}},
    {"name": "bias_dip", "bench": "bias", "stand_in": ["ideal_bias.spice"], "params": {"dip_at": "60u", "dip_depth": 0.5},
     "expect": {"startup_us": (60.85, 60.95)}},
    {"name": "bias_drifting", "bench": "bias", "stand_in": ["ideal_bias.spice"], "params": {"bias_drift": 0.2},
     "expect": {"startup_us": None}},
    {"name": "bias_dead", "bench": "bias", "stand_in": ["ideal_bias.spice"], "params": {"bias_level": 0},
     "expect": {"startup_us": None}},
    {"name": "bias_reversed", "bench": "bias", "stand_in": ["ideal_bias.spice"], "params": {"bias_level": "-1u"},
     "expect": {"startup_us": None}},
]

# the plan's poles and zeros as benches/elliptic_plan.spice writes them
PLAN = ".param plan_b_f0=1 plan_b_q=1.39\n.param plan_a_f0=0.588 plan_a_q=3.83 plan_a_zero=0.323\n.param plan_c_f0=1.702 plan_c_q=3.83 plan_c_zero=3.095"

CASES += [
    # cascade response on the plan's own poles and zeros, then known errors, the stop band's worst side in both orders
    {"name": "cascade_ideal", "bench": "cascade_ac", "stand_in": ["ideal_cascade.spice"], "expect": {
        "cascade_gain_db": (-0.02, 0.02), "cascade_ripple_db": (0.52, 0.56), "cascade_stopband_db": (34.9, 35.15),
        "cascade_harmonic_db": (47.3, 47.8), "cascade_centre_over_nominal": (0.998, 1.002), "cascade_error_db": (0, 0.02),
        "cascade_edge_low_khz": (55.9, 56.3), "cascade_edge_high_khz": (177.9, 178.9)}},
    {"name": "cascade_gain_double", "bench": "cascade_ac", "stand_in": ["ideal_cascade.spice"],
     "params": {"gain": 0.34078}, "expect": {"cascade_gain_db": (5.99, 6.05), "cascade_ripple_db": (0.52, 0.56)}},
    {"name": "cascade_stop_low", "bench": "cascade_ac", "stand_in": ["ideal_cascade.spice"],
     "params": {"a_zero": 0.36}, "expect": {"cascade_stopband_db": (31.5, 31.7), "cascade_ripple_db": (1.06, 1.11)}},
    {"name": "cascade_stop_high", "bench": "cascade_ac", "stand_in": ["ideal_cascade.spice"],
     "params": {"c_zero": 2.8}, "expect": {"cascade_stopband_db": (31.75, 31.95), "cascade_gain_db": (-2.0, -1.93),
                                         "cascade_harmonic_db": (40.3, 40.6)}},
    {"name": "cascade_no_output", "bench": "cascade_ac", "stand_in": ["ideal_cascade.spice"],
     "params": {"gain": 0}, "expect": {"cascade_gain_db": None, "cascade_ripple_db": None, "cascade_stopband_db": None}},

    # the ideal response itself, against a pole-zero set worked by hand: at three times the centre
    # B = 3/|1 - 9 + 3j| = 0.3511, A = |0.09 - 9|/|0.25 - 9 + 0.75j| = 1.0146, C = |12.25 - 9|/|4 - 9 + 2j| = 0.6035,
    # and at the centre 1, 1.1510 and 3.6606, so -25.84 dB
    {"name": "cascade_plan_known", "bench": "cascade_ac", "stand_in": ["ideal_cascade.spice"],
     "edit": [("benches/elliptic_plan.spice", PLAN, ".param plan_b_f0=1 plan_b_q=1\n.param plan_a_f0=0.5 plan_a_q=2 plan_a_zero=0.3\n"
               ".param plan_c_f0=2 plan_c_q=3 plan_c_zero=3.5")],
     "expect": {"ideal_db_third": (-29.46, -29.36), "ideal_db_band_low": (-2.36, -2.29), "ideal_db_band_high": (-0.24, -0.17),
                "ideal_db_harmonic": (-25.89, -25.8)}},
    {"name": "cascade_plan_pole_zero_swapped", "bench": "cascade_ac", "stand_in": ["ideal_cascade.spice"],
     "edit": [("benches/elliptic_plan.spice", PLAN, ".param plan_b_f0=1 plan_b_q=1\n.param plan_a_f0=0.3 plan_a_q=2 plan_a_zero=0.5\n"
               ".param plan_c_f0=2 plan_c_q=3 plan_c_zero=3.5")],
     "expect": {"ideal_db_third": (-0.58, -0.48), "ideal_db_band_low": (-10.85, -10.75), "ideal_db_harmonic": (-23.17, -23.07)}},
    {"name": "cascade_plan_zero_double", "bench": "cascade_ac", "stand_in": ["ideal_cascade.spice"],
     "edit": [("benches/elliptic_plan.spice", PLAN, ".param plan_b_f0=1 plan_b_q=1\n.param plan_a_f0=0.5 plan_a_q=2 plan_a_zero=0.3\n"
               ".param plan_c_f0=2 plan_c_q=3 plan_c_zero=7")],
     "expect": {"ideal_db_band_high": (0.93, 1.01), "ideal_db_harmonic": (-16.69, -16.6)}},
    {"name": "cascade_plan_negative", "bench": "cascade_ac", "stand_in": ["ideal_cascade.spice"],
     "edit": [("benches/elliptic_plan.spice", "plan_a_q=3.83", "plan_a_q=-3.83")],
     "expect": {"ideal_db_third": None, "cascade_ripple_db": None, "cascade_gain_db": None}},
    {"name": "cascade_plan_garbled", "bench": "cascade_ac", "stand_in": ["ideal_cascade.spice"],
     "edit": [("benches/elliptic_plan.spice", "plan_a_q=3.83", "plan_a_q=three")],
     "expect": {"ideal_db_third": None, "cascade_ripple_db": None}},

    # band edges against the code: an offset in every section, the worst code early or late, the worst edge low or high
    {"name": "cascade_codes_ideal", "bench": "cascade_codes", "stand_in": ["ideal_cascade.spice"], "expect": {
        "cascade_tracking_pct": (0, 0.05), "edge_low_code15_khz": (55.9, 56.3), "edge_high_code0_khz": (44.5, 44.7)}},
    {"name": "cascade_codes_offset", "bench": "cascade_codes", "stand_in": ["ideal_cascade.spice"],
     "params": {"b_offset": 0.5, "a_offset": 0.5, "c_offset": 0.5}, "expect": {"cascade_tracking_pct": (7.27, 7.37),
                                                                             "cascade_tracking_signed_pct": (7.27, 7.37)}},
    {"name": "cascade_codes_offset_negative", "bench": "cascade_codes", "stand_in": ["ideal_cascade.spice"],
     "params": {"b_offset": -0.5, "a_offset": -0.5, "c_offset": -0.5}, "expect": {
         "cascade_tracking_pct": (7.64, 7.74), "cascade_tracking_signed_pct": (-7.74, -7.64)}},
    {"name": "cascade_codes_bump_early", "bench": "cascade_codes", "stand_in": ["ideal_cascade.spice"],
     "params": {"bump_code": 1, "bump": 1.04}, "expect": {"cascade_tracking_pct": (3.95, 4.05)}},
    {"name": "cascade_codes_bump_late", "bench": "cascade_codes", "stand_in": ["ideal_cascade.spice"],
     "params": {"bump_code": 14, "bump": 1.05}, "expect": {"cascade_tracking_pct": (4.95, 5.05)}},
    {"name": "cascade_codes_high_edge", "bench": "cascade_codes", "stand_in": ["ideal_cascade.spice"],
     "params": {"c_offset": 0.5}, "expect": {"cascade_tracking_pct": (5.4, 5.6)}},
    {"name": "cascade_codes_low_edge", "bench": "cascade_codes", "stand_in": ["ideal_cascade.spice"],
     "params": {"a_offset": 0.5}, "expect": {"cascade_tracking_pct": (7.35, 7.55)}},
    {"name": "cascade_codes_no_output", "bench": "cascade_codes", "stand_in": ["ideal_cascade.spice"],
     "params": {"gain": 0}, "expect": {"cascade_tracking_pct": None}},

    # distortion of known size at the output, swing of B's first integrator against a replica of known gm over tail
    # With 0.3 uA out, the cubic term gives a third harmonic of distortion times 0.675 uA over 0.3 + 2.025 uA times
    # distortion: -43.59 dBc at 0.003 and -33.52 dBc at 0.01. B's V1 swings 0.3 uA over Gm2 = 2 pi 100 kHz 20 pF/1.39,
    # which the replica's 6 per volt makes 19.9% of the tail at code 15 and four times that at code 0.
    {"name": "cascade_tran_ideal", "bench": "cascade_tran", "stand_in": ["ideal_cascade.spice"], "expect": {
        "cascade_thd_dbc": (-200, -70), "swing_b_v1_code15_pct": (19.7, 20.1), "swing_b_v1_code0_pct": (79.0, 80.2)}},
    {"name": "cascade_tran_cubic", "bench": "cascade_tran", "stand_in": ["ideal_cascade.spice"],
     "params": {"cubic": 0.003}, "expect": {"cascade_thd_dbc": (-44.1, -43.1), "cascade_thd_code0_dbc": (-44.1, -43.1)}},
    {"name": "cascade_tran_cubic_more", "bench": "cascade_tran", "stand_in": ["ideal_cascade.spice"],
     "params": {"cubic": 0.01}, "expect": {"cascade_thd_dbc": (-34.0, -33.0)}},
    {"name": "cascade_tran_no_output", "bench": "cascade_tran", "stand_in": ["ideal_cascade.spice"],
     "params": {"gain": 0}, "expect": {"cascade_thd_dbc": None, "cascade_thd_code0_dbc": None}},

    # supply power of known size and twice it
    {"name": "cascade_power_known", "bench": "cascade_power", "stand_in": ["ideal_cascade.spice"], "expect": {
        "cascade_power_uw": (179, 181)}},
    {"name": "cascade_power_double", "bench": "cascade_power", "stand_in": ["ideal_cascade.spice"],
     "params": {"supply": "200u"}, "expect": {"cascade_power_uw": (358, 362)}},

    # wake from power-down: the ideal cascade's own settling, then a bias that starts 100 us late, then no output
    {"name": "cascade_wake_ideal", "bench": "cascade_wake", "stand_in": ["ideal_cascade.spice"], "expect": {
        "cascade_wake_us": (55, 65)}},
    {"name": "cascade_wake_late", "bench": "cascade_wake", "stand_in": ["ideal_cascade.spice"],
     "params": {"wake_delay": "100u"}, "expect": {"cascade_wake_us": (155, 165)}},
    {"name": "cascade_wake_no_output", "bench": "cascade_wake", "stand_in": ["ideal_cascade.spice"],
     "params": {"gain": 0}, "expect": {"cascade_wake_us": (999, 1001)}},

    # output noise with no signal path, the 10 kOhm load's own 4kT/R over 10 kHz to 1 MHz: 1.28 nA
    {"name": "cascade_noise_load", "bench": "cascade_noise", "stand_in": ["ideal_cascade.spice"],
     "params": {"gain": 0}, "expect": {"cascade_noise_na_rms": (1.2, 1.36)}},

    # the tuned OTAs alone: known Gm and capacitance at codes 15 and 0, a fixed part of Gm in one OTA only, no output
    {"name": "tuned_gm_known", "bench": "tuned_gm", "stand_in": ["ideal_tuned.spice", "ideal_decode.spice"], "expect": {
        "gm_tuned_us": (13.1, 13.2), "gm_steady_us": (12.95, 13.05), "input_tuned_ff": (299, 301),
        "input_steady_ff": (199, 201)}},
    {"name": "tuned_gm_code0", "bench": "tuned_gm", "stand_in": ["ideal_tuned.spice", "ideal_decode.spice"],
     "edit": [("benches/tuned_gm.sp", ".param code=15", ".param code=0")], "expect": {
        "gm_tuned_us": (3.38, 3.42), "gm_steady_us": (3.23, 3.27)}},
    {"name": "tuned_gm_no_output", "bench": "tuned_gm", "stand_in": ["ideal_tuned.spice", "ideal_decode.spice"],
     "params": {"steady_gm": 0}, "expect": {"gm_steady_us": None, "input_steady_ff": None, "gm_tuned_us": (13.1, 13.2)}},

    # a section alone: f0, Q and notch of known sections, Q of twice the plan's, the centre at code 0, a missing notch
    {"name": "section_b_ideal", "bench": "section_b", "stand_in": ["ideal_sections.spice", "ideal_decode.spice"], "expect": {
        "f0_over_centre": (0.997, 1.003), "q": (1.38, 1.40), "centre_gain_db": (-15.42, -15.36)}},
    {"name": "section_b_code0", "bench": "section_b", "stand_in": ["ideal_sections.spice", "ideal_decode.spice"],
     "edit": [("benches/section_b.sp", ".param code=15", ".param code=0")], "expect": {
        "f0_over_centre": (0.997, 1.003), "q": (1.38, 1.40)}},
    {"name": "section_b_q_double", "bench": "section_b", "stand_in": ["ideal_sections.spice", "ideal_decode.spice"],
     "params": {"b_q": 2.78}, "expect": {"q": (2.76, 2.80)}},
    {"name": "section_a_ideal", "bench": "section_a", "stand_in": ["ideal_sections.spice", "ideal_decode.spice"], "expect": {
        "f0_over_centre": (0.586, 0.590), "q": (3.80, 3.86), "notch_over_centre": (0.321, 0.325)}},
    {"name": "section_c_ideal", "bench": "section_c", "stand_in": ["ideal_sections.spice", "ideal_decode.spice"], "expect": {
        "f0_over_centre": (1.698, 1.706), "q": (3.80, 3.86), "notch_over_centre": (3.08, 3.11)}},
    {"name": "section_c_notch_low", "bench": "section_c", "stand_in": ["ideal_sections.spice", "ideal_decode.spice"],
     "params": {"c_i3": 2.5}, "expect": {"notch_over_centre": (2.67, 2.71)}},
    {"name": "section_c_no_notch", "bench": "section_c", "stand_in": ["ideal_sections.spice", "ideal_decode.spice"],
     "params": {"c_i3": 0}, "expect": {"notch_over_centre": None, "f0_over_centre": (1.698, 1.706)}},
    {"name": "section_a_no_loop", "bench": "section_a", "stand_in": ["ideal_sections.spice", "ideal_decode.spice"],
     "params": {"a_f0": 0}, "expect": {"f0_over_centre": None, "q": None}},
]

