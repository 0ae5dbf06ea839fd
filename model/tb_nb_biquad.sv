module tb_nb_biquad;

  import nb_biquad_paths::*;

  nb_biquad_measure #(.STANDALONE(0)) bench ();

  localparam real CAPACITANCE = 20.0e-12;
  localparam real GM_CODE15 = 2.0 * PI * 100.0e3 * CAPACITANCE;
  localparam int TRIM_CODES = 16;
  localparam int TRIM_DEFAULT = 9;

  string work;
  string only;
  int failures = 0;
  int checks = 0;
  int cases_run = 0;

  // contents of the next parameter file
  real gm [0:3];
  real tail [0:3];
  real offset [0:PATHS-1];
  real lag [0:PATHS-1];
  real c0;
  real c2;
  real r2;
  real c3;
  real r3;
  int table_points;
  real trim_current [0:TRIM_CODES-1];
  real trim_gm [0:TRIM_CODES-1];

  // lag-free 100 kHz reference
  bit have_reference = 0;
  real f0_reference;
  real q_reference;

  function automatic int transconductor(input int path);
    if (path == GM0_V0) return 0;
    if (path <= GM1_AP) return 1;
    if (path <= GM2_AP) return 2;
    return 3;
  endfunction

  function automatic real path_sign(input int path);
    case (path)
      GM1_BS, GM1_AP, GM2_V0, GM2_AP, GM3_BS, GM3_AP: return 1.0;
      default: return -1.0;
    endcase
  endfunction

  // parameter files

  task automatic ideal(input real f0);
    gm[0] = GM_CODE15;
    gm[1] = GM_CODE15;
    gm[2] = 2.0 * PI * f0 * CAPACITANCE;
    gm[3] = gm[2];
    tail[0] = 4.0e-6;
    tail[1] = 4.0e-6;
    tail[2] = 2.0e-6;
    tail[3] = 2.0e-6;
    for (int path = 0; path < PATHS; path++) begin
      offset[path] = 0.0;
      lag[path] = 0.0;
    end
    c0 = 0.0;
    c2 = CAPACITANCE;
    r2 = 0.0;
    c3 = CAPACITANCE;
    r3 = 0.0;
    table_points = 401;
    for (int code = 0; code < TRIM_CODES; code++) begin
      trim_current[code] = 1.0;
      trim_gm[code] = 1.0;
    end
  endtask

  // A defect names one slip that the load must refuse, or is empty for a good file.
  function automatic string write_params(input string name, input string defect);
    string file_name;
    int file;
    int points;
    real step;
    real voltage;
    int stage;
    file_name = {work, "/", name, ".params"};
    file = $fopen(file_name, "w");
    if (file == 0) $fatal(1, "tb_nb_biquad: cannot write %s", file_name);
    $fdisplay(file, "# %s, tanh-limited paths written by tb_nb_biquad", name);
    $fdisplay(file, "c0 %.6e", c0);
    $fdisplay(file, "c2 %.6e", c2);
    if (defect == "repeated") $fdisplay(file, "c2 %.6e", c2);
    if (defect == "unknown") $fdisplay(file, "c4 %.6e", c2);
    $fdisplay(file, "r2 %.6e", r2);
    $fdisplay(file, "c3 %.6e", c3);
    if (defect != "scalar") $fdisplay(file, "r3 %.6e", r3);
    $fdisplay(file, "");
    if (defect != "trim_absent") begin
      $fdisplay(file, "trim_default %0d", TRIM_DEFAULT);
      for (int code = 0; code < TRIM_CODES; code++) begin
        if (defect == "trim_missing" && code == 4) continue;
        if (defect == "trim_garbled" && code == 12) $fdisplay(file, "trim %0d ib %.9e gm 1.1O", code, trim_current[code]);
        else if (defect == "trim_default_ratio" && code == TRIM_DEFAULT) $fdisplay(file, "trim %0d ib 1.02 gm 1", code);
        else $fdisplay(file, "trim %0d ib %.9e gm %.9e", code, trim_current[code], trim_gm[code]);
        if (defect == "trim_repeated" && code == 3) $fdisplay(file, "trim %0d ib %.9e gm %.9e", code, trim_current[code], trim_gm[code]);
      end
      if (defect == "trim_code") $fdisplay(file, "trim 16 ib 1 gm 1");
      $fdisplay(file, "");
    end
    step = 0.8 / (table_points - 1);
    for (int path = 0; path < PATHS; path++) begin
      stage = transconductor(path);
      points = table_points;
      if (defect == "count" && path == GM0_V0) points = table_points + 1;
      $fdisplay(file, "path %s tau %.6e points %0d", bench.model.path_name(path), lag[path], points);
      for (int index = 0; index < table_points; index++) begin
        voltage = -0.4 + index * step;
        if (defect == "spacing" && path == GM2_V2 && index == 7) voltage = voltage + step / 3.0;
        $fdisplay(file, "%.6f %.9e", voltage,
                  path_sign(path) * tail[stage] * $tanh(gm[stage] * voltage / tail[stage]) + offset[path]);
      end
    end
    $fclose(file);
    return file_name;
  endfunction

  // checks

  task automatic check(input string name, input bit passed, input string expected, input real got);
    checks++;
    if (passed) begin
      $display("pass %s", name);
    end else begin
      $display("FAIL %s expected %s got %.6g", name, expected, got);
      failures++;
    end
  endtask

  task automatic check_relative(input string name, input real expected, input real got, input real tolerance);
    check(name, $abs(got / expected - 1.0) <= tolerance, $sformatf("%.6g within %.3g %%", expected, 100.0 * tolerance), got);
  endtask

  task automatic check_absolute(input string name, input real expected, input real got, input real tolerance);
    check(name, $abs(got - expected) <= tolerance, $sformatf("%.6g within %.3g", expected, tolerance), got);
  endtask

  task automatic check_phase(input string name, input real expected, input real got, input real tolerance);
    real difference;
    difference = got - expected;
    difference = difference - 360.0 * $floor(difference / 360.0 + 0.5);
    check(name, $abs(difference) <= tolerance, $sformatf("%.6g deg within %.3g deg", expected, tolerance), got);
  endtask

  function automatic bit selected(input string name);
    if (only != "" && only != name) return 0;
    $display("case %s", name);
    cases_run++;
    return 1;
  endfunction

  task automatic measure(input string file_name, output real f0, output real quality);
    bench.prepare(file_name);
    bench.measure_f0(f0, quality);
  endtask

  task automatic reference;
    if (have_reference) return;
    ideal(100.0e3);
    measure(write_params("ideal_100k", ""), f0_reference, q_reference);
    have_reference = 1;
  endtask

  // cases

  task automatic ideal_100k;
    real f0;
    real gain;
    if (!selected("ideal_100k")) return;
    reference();
    check_relative("f0_100k", 100.0e3, f0_reference, 0.005);
    check_relative("q_100k", 1.0, q_reference, 0.01);

    bench.record_response(1.0e6);
    f0 = 100.0e3;
    gain = 20.0 * $log10(bench.magnitude(LP, 100.0));
    check_absolute("lp_dc_gain_db", 0.0, gain, 0.05);
    check_phase("lp_dc_sign", 180.0, bench.phase_degrees(LP, 100.0), 1.0);
    check_relative("ap_gain_f0_over_10", 1.0, bench.magnitude(AP, f0 / 10.0), 0.01);
    check_relative("ap_gain_f0", 1.0, bench.magnitude(AP, f0), 0.01);
    check_relative("ap_gain_10_f0", 1.0, bench.magnitude(AP, 10.0 * f0), 0.01);
    check_phase("ap_phase_f0", 180.0, bench.phase_degrees(AP, f0), 2.0);

    // every output at f0
    check_relative("lp_gain_f0", 1.0, bench.magnitude(LP, f0), 0.01);
    check_phase("lp_phase_f0", 90.0, bench.phase_degrees(LP, f0), 2.0);
    check_relative("hp_gain_f0", 1.0, bench.magnitude(HP, f0), 0.01);
    check_phase("hp_phase_f0", -90.0, bench.phase_degrees(HP, f0), 2.0);
    check_relative("bp_gain_f0", 1.0, bench.magnitude(BP, f0), 0.01);
    check_phase("bp_phase_f0", 0.0, bench.phase_degrees(BP, f0), 2.0);
    check("bs_notch_f0", bench.magnitude(BS, f0) < 0.01, "below 0.01", bench.magnitude(BS, f0));
    check_relative("hp_gain_10_f0", 100.0 / $sqrt(99.0 * 99.0 + 10.0 * 10.0), bench.magnitude(HP, 10.0 * f0), 0.01);
  endtask

  task automatic code0_25k;
    real f0;
    real quality;
    if (!selected("code0_25k")) return;
    ideal(25.0e3);
    measure(write_params("ideal_25k", ""), f0, quality);
    check_relative("f0_25k", 25.0e3, f0, 0.005);
    check_relative("q_25k", 1.0, quality, 0.01);
  endtask

  task automatic double_capacitance;
    real f0;
    real quality;
    if (!selected("double_capacitance")) return;
    reference();
    ideal(100.0e3);
    c2 = 2.0 * CAPACITANCE;
    c3 = 2.0 * CAPACITANCE;
    measure(write_params("double_capacitance", ""), f0, quality);
    check_relative("double_capacitance_f0_ratio", 0.5, f0 / f0_reference, 0.005);
    check_relative("double_capacitance_q", q_reference, quality, 0.01);
  endtask

  task automatic exchange_gm2_gm3;
    real f0_gm2_double;
    real q_gm2_double;
    real f0_gm3_double;
    real q_gm3_double;
    if (!selected("exchange_gm2_gm3")) return;
    ideal(100.0e3);
    gm[2] = $sqrt(2.0) * GM_CODE15;
    gm[3] = GM_CODE15 / $sqrt(2.0);
    measure(write_params("gm2_double", ""), f0_gm2_double, q_gm2_double);
    gm[2] = GM_CODE15 / $sqrt(2.0);
    gm[3] = $sqrt(2.0) * GM_CODE15;
    measure(write_params("gm3_double", ""), f0_gm3_double, q_gm3_double);
    check_relative("exchange_q_ratio", 2.0, q_gm3_double / q_gm2_double, 0.02);
    check_relative("exchange_f0_ratio", 1.0, f0_gm3_double / f0_gm2_double, 0.005);
    check_relative("gm2_double_q", 1.0 / $sqrt(2.0), q_gm2_double, 0.01);
  endtask

  task automatic lead_lag;
    real f0;
    real q_lag;
    real q_lead;
    if (!selected("lead_lag")) return;
    reference();
    ideal(100.0e3);
    lag[GM1_V1] = 50.0e-9;
    lag[GM2_V2] = 50.0e-9;
    measure(write_params("lag", ""), f0, q_lag);
    r2 = lag[GM1_V1] / c2;
    r3 = lag[GM2_V2] / c3;
    measure(write_params("lead_lag", ""), f0, q_lead);
    check_relative("lead_cancels_lag_q", q_reference, q_lead, 0.01);
    check("lag_moves_q", $abs(q_lag / q_reference - 1.0) > 0.02, "more than 2 % from the lag-free Q", q_lag / q_reference);
  endtask

  function automatic real artanh(input real x);
    return 0.5 * $ln((1.0 + x) / (1.0 - x));
  endfunction

  // relative tanh slope
  function automatic real slope_factor(input int stage, input real voltage);
    real limited;
    limited = $tanh(gm[stage] * voltage / tail[stage]);
    return 1.0 - limited * limited;
  endfunction

  // The offsets move the operating point along the tanh paths, where gm is lower, by an amount worked out here in closed form.
  task automatic offsets;
    real f0;
    real quality;
    real v0;
    real v1;
    real v2;
    real v0_current;
    real gm0;
    real gm1;
    real gm2;
    real gm3;
    real omega0;
    if (!selected("offsets")) return;
    ideal(100.0e3);
    for (int path = 0; path < PATHS; path++) offset[path] = 100.0e-9 * (1.0 + 0.1 * path);
    measure(write_params("offsets", ""), f0, quality);

    v0 = tail[1] / gm[1] * artanh(offset[GM1_V1] / tail[1]);
    v1 = tail[2] / gm[2] * artanh(offset[GM2_V2] / tail[2]);
    v0_current = -tail[0] * $tanh(gm[0] * v0 / tail[0]) + offset[GM0_V0] + tail[2] * $tanh(gm[2] * v1 / tail[2]) + offset[GM2_V0];
    v2 = tail[3] / gm[3] * artanh((v0_current + offset[GM3_V0]) / tail[3]);
    gm0 = gm[0] * slope_factor(0, v0);
    gm1 = gm[1] * slope_factor(1, v0);
    gm2 = gm[2] * slope_factor(2, v1);
    gm3 = gm[3] * slope_factor(3, v2);
    omega0 = $sqrt(gm1 * gm2 * gm3 / (gm0 * c2 * c3));
    check_relative("offsets_f0", omega0 / (2.0 * PI), f0, 0.005);
    check_relative("offsets_q", omega0 * gm0 * c2 / (gm1 * gm2), quality, 0.01);

    bench.record_response(100.0e3);
    check_absolute("offsets_lp_dc_gain_db", 0.0, 20.0 * $log10(bench.magnitude(LP, 100.0)), 0.05);
  endtask

  // the largest parasitics the model is for
  task automatic worst_parasitics(input real node_capacitance);
    ideal(100.0e3);
    c0 = node_capacitance;
    for (int path = 0; path < PATHS; path++) lag[path] = 50.0e-9;
    r2 = 1.4e3;
    r3 = 1.4e3;
  endtask

  // The measuring step against one eight times finer.
  task automatic parasitics(input string name, input real node_capacitance);
    real f0_coarse;
    real q_coarse;
    real f0_fine;
    real q_fine;
    if (!selected(name)) return;
    worst_parasitics(node_capacitance);
    measure(write_params(name, ""), f0_coarse, q_coarse);
    bench.steps_per_period = 4000.0;
    bench.measure_f0(f0_fine, q_fine);
    bench.steps_per_period = 500.0;
    check_relative({name, "_f0"}, f0_fine, f0_coarse, 0.002);
    check_relative({name, "_q"}, q_fine, q_coarse, 0.005);
  endtask

  // The phasor solution that the response mode prints must match the time steps of the same file.
  task automatic response_agreement(input string name, input real node_capacitance);
    real f0;
    real frequency;
    real worst;
    real error;
    real real_part;
    real imaginary_part;
    if (!selected(name)) return;
    if (node_capacitance > 0.0) worst_parasitics(node_capacitance);
    else typical(15);
    bench.prepare(write_params(name, ""));
    f0 = bench.estimated_f0();
    bench.record_response(10.0 * f0);
    for (int index = 0; index < 5; index++) begin
      worst = 0.0;
      for (int decade = -1; decade <= 1; decade++) begin
        frequency = f0 * $pow(10.0, decade);
        bench.transfer(index, frequency);
        bench.model.small_signal_response(frequency);
        real_part = bench.model.response_real[index];
        imaginary_part = bench.model.response_imaginary[index];
        error = $sqrt((bench.transfer_real - real_part) * (bench.transfer_real - real_part)
                      + (bench.transfer_imaginary - imaginary_part) * (bench.transfer_imaginary - imaginary_part));
        error = error / $sqrt(real_part * real_part + imaginary_part * imaginary_part + 1.0e-4);
        if (error > worst) worst = error;
      end
      check({name, "_", bench.output_name(index)}, worst <= 0.01, "within 1 % of the phasor solution", worst);
    end
  endtask

  // PD zeroes every output at once and holds every state, and on release the filter goes on from the held states,
  // so its outputs after PD repeat those of a run that never had it.
  task automatic power_down;
    localparam int BEFORE = 300;
    localparam int HELD = 200;
    localparam int AFTER = 400;
    localparam real STEP = 50.0e-9;
    string file_name;
    real time_step;
    real reference_output [0:OUTPUTS-1][0:AFTER-1];
    real held_state [0:4];
    real held_current [0:PATHS-1];
    real largest;
    real on_entry;
    real while_held;
    real state_moved;
    real after_release;
    if (!selected("power_down")) return;
    typical(15);
    file_name = write_params("power_down", "");

    // without power-down
    bench.prepare(file_name);
    time_step = 1.0 / (bench.steps_per_period * bench.estimated_f0());
    bench.model.set_time_step(time_step);
    bench.model.find_operating_point();
    bench.iin = STEP;
    for (int step = 0; step < BEFORE; step++) bench.model.advance();
    largest = 0.0;
    for (int step = 0; step < AFTER; step++) begin
      bench.model.advance();
      for (int index = 0; index < OUTPUTS; index++) begin
        reference_output[index][step] = bench.output_current(index);
        if ($abs(reference_output[index][step]) > largest) largest = $abs(reference_output[index][step]);
      end
    end

    // the same run with PD high between the two parts, the input still flowing
    bench.prepare(file_name);
    bench.model.set_time_step(time_step);
    bench.model.find_operating_point();
    bench.iin = STEP;
    for (int step = 0; step < BEFORE; step++) bench.model.advance();
    held_state[0] = bench.model.v0;
    held_state[1] = bench.model.vc2;
    held_state[2] = bench.model.vc3;
    held_state[3] = bench.model.v1;
    held_state[4] = bench.model.v2;
    for (int path = 0; path < PATHS; path++) held_current[path] = bench.model.path_current[path];
    bench.pd = 1'b1;
    #1;
    on_entry = 0.0;
    for (int index = 0; index < OUTPUTS; index++) on_entry = on_entry + $abs(bench.output_current(index));
    while_held = 0.0;
    for (int step = 0; step < HELD; step++) begin
      bench.model.advance();
      for (int index = 0; index < OUTPUTS; index++)
        if ($abs(bench.output_current(index)) > while_held) while_held = $abs(bench.output_current(index));
    end
    state_moved = $abs(bench.model.v0 - held_state[0]) + $abs(bench.model.vc2 - held_state[1])
                  + $abs(bench.model.vc3 - held_state[2]) + $abs(bench.model.v1 - held_state[3])
                  + $abs(bench.model.v2 - held_state[4]);
    for (int path = 0; path < PATHS; path++)
      state_moved = state_moved + $abs(bench.model.path_current[path] - held_current[path]);
    bench.pd = 1'b0;
    #1;
    after_release = 0.0;
    for (int step = 0; step < AFTER; step++) begin
      bench.model.advance();
      for (int index = 0; index < OUTPUTS; index++)
        if ($abs(bench.output_current(index) - reference_output[index][step]) > after_release)
          after_release = $abs(bench.output_current(index) - reference_output[index][step]);
    end
    bench.iin = 0.0;

    check("power_down_reference_moves", largest > 0.1 * STEP, "an output above 5 nA", largest);
    check("power_down_zero_at_once", on_entry == 0.0, "every output at 0 A as PD rises", on_entry);
    check("power_down_zero_held", while_held == 0.0, "every output at 0 A while PD is high", while_held);
    check("power_down_states_held", state_moved == 0.0, "V0, V1, V2, C2, C3 and every lag unchanged", state_moved);
    check("power_down_resumes", after_release <= 1.0e-9 * largest, "the run without PD within 1e-9 of its largest output",
          after_release / largest);
  endtask

  // TRIM scales Gm2 and Gm3 by the tabled gm ratio and their tails by the IB ratio, so f0 follows the square root of
  // the product of the two Gm scales, Q stays, and Gm0 and Gm1 are left as they are.
  task automatic trim_scaling;
    string file_name;
    real f0_default;
    real q_default;
    real f0_code;
    real q_code;
    real slope_default;
    real tail_default;
    real gm1_default;
    if (!selected("trim_scaling")) return;
    reference();
    ideal(100.0e3);
    trim_current[0] = 2.0;
    trim_gm[0] = 2.0;
    trim_current[4] = 0.6;
    trim_gm[4] = 0.75;
    trim_current[15] = 1.44;
    trim_gm[15] = 1.21;
    file_name = write_params("trim_scaling", "");

    measure(file_name, f0_default, q_default);
    check_relative("trim_default_f0", f0_reference, f0_default, 1.0e-6);
    slope_default = bench.model.transfer_slope(GM2_V2, 0.0);
    tail_default = bench.model.transfer(GM3_LP, 0.4);
    gm1_default = bench.model.transfer(GM1_V1, 0.1);

    bench.trim_request = 0;
    measure(file_name, f0_code, q_code);
    check_relative("trim_doubled_gm_doubles_f0", 2.0, f0_code / f0_default, 0.002);
    check_relative("trim_doubled_gm_q", q_default, q_code, 0.005);

    bench.trim_request = 15;
    measure(file_name, f0_code, q_code);
    check_relative("trim15_f0_ratio", 1.21, f0_code / f0_default, 0.002);
    check_relative("trim15_q", q_default, q_code, 0.005);

    bench.trim_request = 4;
    measure(file_name, f0_code, q_code);
    check_relative("trim4_f0_ratio", 0.75, f0_code / f0_default, 0.002);
    check_relative("trim4_q", q_default, q_code, 0.005);
    check_relative("trim4_gm_ratio", 0.75, bench.model.transfer_slope(GM2_V2, 0.0) / slope_default, 1.0e-9);
    check_relative("trim4_tail_ratio", 0.6, bench.model.transfer(GM3_LP, 0.4) / tail_default, 1.0e-9);
    check_relative("trim4_gm1_unchanged", gm1_default, bench.model.transfer(GM1_V1, 0.1), 1.0e-12);
    bench.trim_request = -1;
  endtask

  task automatic thd_known_answer;
    localparam int COUNT = 1000;
    real angle;
    if (!selected("thd_known_answer")) return;

    // harmonic 11 lies outside 2 to 10 and the offset is not a harmonic, so neither may count
    for (int sample = 0; sample < COUNT; sample++) begin
      angle = 2.0 * PI * sample / COUNT;
      bench.period_sample[sample] = 0.2 + $sin(angle) + 0.01 * $sin(3.0 * angle + 0.3) + 0.005 * $cos(2.0 * angle)
                                    + 0.02 * $sin(11.0 * angle);
    end
    check_absolute("thd_known_answer_dbc", 20.0 * $log10($sqrt(0.01 * 0.01 + 0.005 * 0.005)), bench.distortion_dbc(COUNT), 0.01);
  endtask

  task automatic thd_tail;
    real thd_dbc;
    if (!selected("thd_tail")) return;
    ideal(100.0e3);
    bench.prepare(write_params("thd", ""));
    bench.measure_thd(20.0e3, 3.0 * tail[3], thd_dbc);
    check("thd_above_tail", thd_dbc > -30.0, "above -30 dBc", thd_dbc);
    bench.measure_thd(20.0e3, 0.01 * tail[3], thd_dbc);
    check("thd_small_tone", thd_dbc < -60.0, "below -60 dBc", thd_dbc);
  endtask

  // tails, lags and offsets of the size the blocks show, at code 0 or 15
  task automatic typical(input int code);
    ideal(25.0e3 * (5 + code) / 5.0);
    tail[0] = 3.0e-6;
    tail[1] = 3.0e-6;
    tail[2] = 3.0e-6 * (5 + code) / 20.0;
    tail[3] = tail[2];
    c0 = 0.3e-12;
    r2 = 1.4e3;
    r3 = 1.4e3;
    for (int path = 0; path < PATHS; path++) begin
      lag[path] = transconductor(path) < 2 ? 4.0e-9 : 12.0e-9;
      offset[path] = 20.0e-9 * (path % 3 - 1);
    end
  endtask

  // files for make model-test
  task automatic typical_files;
    typical(0);
    void'(write_params("typical_25k", ""));
    typical(15);
    void'(write_params("typical_100k", ""));
    table_points = 41;
    void'(write_params("typical_100k_coarse", ""));
    table_points = 401;
    void'(write_params("defect_repeated", "repeated"));
    void'(write_params("defect_unknown", "unknown"));
    void'(write_params("defect_scalar", "scalar"));
    void'(write_params("defect_count", "count"));
    void'(write_params("defect_spacing", "spacing"));
    void'(write_params("defect_trim_absent", "trim_absent"));
    void'(write_params("defect_trim_missing", "trim_missing"));
    void'(write_params("defect_trim_garbled", "trim_garbled"));
    void'(write_params("defect_trim_repeated", "trim_repeated"));
    void'(write_params("defect_trim_default", "trim_default_ratio"));
    void'(write_params("defect_trim_code", "trim_code"));
    ideal(100.0e3);
    trim_current[15] = 1.44;
    trim_gm[15] = 1.21;
    void'(write_params("trim_121", ""));
  endtask

  initial begin
    if (!$value$plusargs("work=%s", work)) $fatal(1, "tb_nb_biquad: +work=DIR is missing");
    if (!$value$plusargs("case=%s", only)) only = "";

    typical_files();
    ideal_100k();
    code0_25k();
    double_capacitance();
    exchange_gm2_gm3();
    lead_lag();
    offsets();
    parasitics("parasitics_c0", 1.0e-12);
    parasitics("parasitics_no_c0", 0.0);
    response_agreement("response_typical", 0.0);
    response_agreement("response_parasitics", 1.0e-12);
    thd_known_answer();
    thd_tail();
    power_down();
    trim_scaling();

    if (cases_run == 0) $fatal(1, "tb_nb_biquad: no case is named %s", only);
    if (failures > 0) $fatal(1, "tb_nb_biquad: %0d of %0d checks failed", failures, checks);
    $display("tb_nb_biquad: all %0d checks passed", checks);
    $finish(0);
  end

endmodule
