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
