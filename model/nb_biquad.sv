module nb_biquad (
  input  real iin,
  input  logic pd,
  input  logic trim0,
  input  logic trim1,
  input  logic trim2,
  input  logic trim3,
  output real ilp,
  output real ihp,
  output real ibp,
  output real ibs,
  output real iap
);

  import nb_biquad_paths::*;

  localparam int MAX_POINTS = 4001;
  localparam int MAX_TOKENS = 8;
  localparam int TRIM_CODES = 16;

  // nodes that drive the paths
  localparam int NODE_V0 = 0;
  localparam int NODE_V1 = 1;
  localparam int NODE_V2 = 2;

  // scalars
  localparam int SCALARS = 5;
  localparam int C0 = 0;
  localparam int C2 = 1;
  localparam int R2 = 2;
  localparam int C3 = 3;
  localparam int R3 = 4;

  // V0 is solved to 1 fV, far below the 80 uV that a nanoampere step gives across 1/Gm0.
  localparam real V0_TOLERANCE = 1.0e-15;
  localparam real V0_PROBE = 1.0e-7;

  real c0;
  real c2;
  real r2;
  real c3;
  real r3;
  real tau [0:PATHS-1];
  int points [0:PATHS-1];
  real first_voltage [0:PATHS-1];
  real voltage_step [0:PATHS-1];
  real table_current [0:PATHS-1][0:MAX_POINTS-1];
  real v0_lowest;
  real v0_highest;
  bit loaded = 0;

  // IB and the pair device's gm at each trim code, over their values at the default code
  int trim_default;
  real trim_current [0:TRIM_CODES-1];
  real trim_gm [0:TRIM_CODES-1];
  real integrator_current_scale = 1.0;
  real integrator_voltage_scale = 1.0;

  real time_step = 0.0;

  // capacitor states and node voltages
  real v0;
  real vc2;
  real vc3;
  real v1;
  real v2;
  real path_current [0:PATHS-1];

  // previous step
  real previous_v0;
  real previous_current [0:PATHS-1];
  bit history = 0;

  // end of the trial step
  real next_vc2;
  real next_vc3;
  real next_v1;
  real next_v2;
  real next_current [0:PATHS-1];
  real v0_slope = 0.0;

  // phasor outputs per ampere, lp hp bp bs ap
  real response_real [0:4];
  real response_imaginary [0:4];

  // fields of the line
  string token [0:MAX_TOKENS-1];
  int tokens;

  function automatic string path_name(input int path);
    case (path)
      GM0_V0: return "gm0_v0";
      GM1_V1: return "gm1_v1";
      GM1_HP: return "gm1_hp";
      GM1_BS: return "gm1_bs";
      GM1_AP: return "gm1_ap";
      GM2_V2: return "gm2_v2";
      GM2_BP: return "gm2_bp";
      GM2_V0: return "gm2_v0";
      GM2_AP: return "gm2_ap";
      GM3_BS: return "gm3_bs";
      GM3_AP: return "gm3_ap";
      GM3_V0: return "gm3_v0";
      GM3_LP: return "gm3_lp";
      default: return "";
    endcase
  endfunction

  function automatic string scalar_name(input int scalar);
    case (scalar)
      C0: return "c0";
      C2: return "c2";
      R2: return "r2";
      C3: return "c3";
      R3: return "r3";
      default: return "";
    endcase
  endfunction

  function automatic int path_index(input string name);
    for (int path = 0; path < PATHS; path++)
      if (path_name(path) == name) return path;
    return -1;
  endfunction

  function automatic int scalar_index(input string name);
    for (int scalar = 0; scalar < SCALARS; scalar++)
      if (scalar_name(scalar) == name) return scalar;
    return -1;
  endfunction

  function automatic int driving_node(input int path);
    if (path == GM0_V0 || path == GM1_V1 || path == GM1_HP || path == GM1_BS || path == GM1_AP)
      return NODE_V0;
    if (path == GM2_V2 || path == GM2_BP || path == GM2_V0 || path == GM2_AP)
      return NODE_V1;
    return NODE_V2;
  endfunction

  // output fed by each path
  function automatic int output_of(input int path);
    case (path)
      GM3_LP: return 0;
      GM1_HP: return 1;
      GM2_BP: return 2;
      GM1_BS, GM3_BS: return 3;
      GM1_AP, GM2_AP, GM3_AP: return 4;
      default: return -1;
    endcase
  endfunction

  // parsing

  task automatic split(input string line);
    string first, second, third, fourth, fifth, sixth, seventh, eighth, ninth;
    tokens = $sscanf(line, "%s %s %s %s %s %s %s %s %s", first, second, third, fourth, fifth, sixth, seventh, eighth, ninth);
    if (tokens < 0) tokens = 0;
    token[0] = first;
    token[1] = second;
    token[2] = third;
    token[3] = fourth;
    token[4] = fifth;
    token[5] = sixth;
    token[6] = seventh;
    token[7] = eighth;
  endtask

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Only plain decimal numbers pass, because atoreal also reads hex and stops quietly at junk.
  function automatic bit is_number(input string text);
    int position;
    int digits;
    int exponent_digits;
    position = 0;
    digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      exponent_digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    if (position != text.len()) return 0;
    return text.atoreal() < 1.0e300 && text.atoreal() > -1.0e300;
  endfunction

  function automatic int whole_number(input string text, input string where);
    if (text.len() == 0 || text.len() > 6) $fatal(1, "nb_biquad: %s: point count %s is not a whole number", where, text);
    for (int position = 0; position < text.len(); position++)
      if (!is_digit(text[position])) $fatal(1, "nb_biquad: %s: point count %s is not a whole number", where, text);
    return text.atoi();
  endfunction

  function automatic int trim_code_number(input string text, input string where);
    bit whole;
    whole = text.len() > 0 && text.len() <= 2;
    for (int position = 0; position < text.len(); position++)
      if (!is_digit(text[position])) whole = 0;
    if (!whole || text.atoi() >= TRIM_CODES)
      $fatal(1, "nb_biquad: %s: trim code %s is not a whole number from 0 to %0d", where, text, TRIM_CODES - 1);
    return text.atoi();
  endfunction

  function automatic real number(input string text, input string where, input string what);
    if (!is_number(text)) $fatal(1, "nb_biquad: %s: %s %s is not a number", where, what, text);
    return text.atoreal();
  endfunction

  task automatic load(input string file_name);
    int file;
    int line_number;
    string line;
    string where;
    int reading;
    int points_read;
    int scalar;
    int path;
    int scalar_line [0:SCALARS-1];
    int path_line [0:PATHS-1];
    int trim_line [0:TRIM_CODES-1];
    int trim_default_line;
    int code;
    real value;
    real voltage;

    loaded = 0;
    history = 0;
    file = $fopen(file_name, "r");
    if (file == 0) $fatal(1, "nb_biquad: cannot open parameter file '%s'", file_name);
    for (scalar = 0; scalar < SCALARS; scalar++) scalar_line[scalar] = 0;
    for (path = 0; path < PATHS; path++) path_line[path] = 0;
    for (code = 0; code < TRIM_CODES; code++) trim_line[code] = 0;
    trim_default_line = 0;
    line_number = 0;
    reading = -1;
    points_read = 0;

    while ($fgets(line, file) > 0) begin
      line_number++;
      where = $sformatf("%s:%0d", file_name, line_number);
      split(line);
      if (tokens == 0 || token[0][0] == "#") continue;
      if (tokens > MAX_TOKENS) $fatal(1, "nb_biquad: %s: more than %0d fields on one line", where, MAX_TOKENS);

      // a table point
      if (reading >= 0) begin
        if (token[0] == "path" || token[0] == "trim" || token[0] == "trim_default" || scalar_index(token[0]) >= 0)
          $fatal(1, "nb_biquad: %s: path %s ends after %0d of its %0d points", where, path_name(reading), points_read, points[reading]);
        if (tokens != 2)
          $fatal(1, "nb_biquad: %s: point %0d of path %s has %0d fields instead of 'voltage current'", where, points_read + 1, path_name(reading), tokens);
        voltage = number(token[0], where, "voltage");
        value = number(token[1], where, "current");
        if (points_read == 0) begin
          first_voltage[reading] = voltage;
        end else if (points_read == 1) begin
          voltage_step[reading] = voltage - first_voltage[reading];
          if (!(voltage_step[reading] > 0.0))
            $fatal(1, "nb_biquad: %s: the voltages of path %s do not ascend", where, path_name(reading));
        end else if ($abs(voltage - first_voltage[reading] - points_read * voltage_step[reading]) > 1.0e-4 * voltage_step[reading]) begin
          $fatal(1, "nb_biquad: %s: voltage %s of path %s breaks its spacing of %g V", where, token[0], path_name(reading), voltage_step[reading]);
        end
        table_current[reading][points_read] = value;
        points_read++;
        if (points_read == points[reading]) reading = -1;
        continue;
      end

      // a trim code
      if (token[0] == "trim") begin
        if (tokens != 6 || token[2] != "ib" || token[4] != "gm")
          $fatal(1, "nb_biquad: %s: a trim line must read 'trim CODE ib RATIO gm RATIO'", where);
        code = trim_code_number(token[1], where);
        if (trim_line[code] != 0)
          $fatal(1, "nb_biquad: %s: trim code %0d appears again, first at line %0d", where, code, trim_line[code]);
        trim_line[code] = line_number;
        trim_current[code] = number(token[3], where, "IB ratio");
        trim_gm[code] = number(token[5], where, "gm ratio");
        if (!(trim_current[code] > 0.0 && trim_gm[code] > 0.0))
          $fatal(1, "nb_biquad: %s: the ratios of trim code %0d are not both positive", where, code);
        continue;
      end
      if (token[0] == "trim_default") begin
        if (tokens != 2) $fatal(1, "nb_biquad: %s: trim_default takes one code, found %0d fields", where, tokens);
        if (trim_default_line != 0)
          $fatal(1, "nb_biquad: %s: trim_default appears again, first at line %0d", where, trim_default_line);
        trim_default_line = line_number;
        trim_default = trim_code_number(token[1], where);
        continue;
      end

      // a path header
      if (token[0] == "path") begin
        if (tokens != 6 || token[2] != "tau" || token[4] != "points")
          $fatal(1, "nb_biquad: %s: a path line must read 'path NAME tau SECONDS points COUNT'", where);
        path = path_index(token[1]);
        if (path < 0) $fatal(1, "nb_biquad: %s: unknown path %s", where, token[1]);
        if (path_line[path] != 0)
          $fatal(1, "nb_biquad: %s: path %s appears again, first at line %0d", where, token[1], path_line[path]);
        path_line[path] = line_number;
        tau[path] = number(token[3], where, "tau");
        if (tau[path] < 0.0) $fatal(1, "nb_biquad: %s: tau of path %s is negative", where, token[1]);
        points[path] = whole_number(token[5], where);
        if (points[path] < 2 || points[path] > MAX_POINTS)
          $fatal(1, "nb_biquad: %s: path %s has %0d points, outside 2 to %0d", where, token[1], points[path], MAX_POINTS);
        reading = path;
        points_read = 0;
        continue;
      end

      // a scalar
      scalar = scalar_index(token[0]);
      if (scalar < 0) $fatal(1, "nb_biquad: %s: unknown name %s", where, token[0]);
      if (tokens != 2) $fatal(1, "nb_biquad: %s: %s takes one value, found %0d fields", where, token[0], tokens);
      if (scalar_line[scalar] != 0)
        $fatal(1, "nb_biquad: %s: %s appears again, first at line %0d", where, token[0], scalar_line[scalar]);
      scalar_line[scalar] = line_number;
      value = number(token[1], where, token[0]);
      if (value < 0.0 || ((scalar == C2 || scalar == C3) && value == 0.0))
        $fatal(1, "nb_biquad: %s: %s = %s is out of range", where, token[0], token[1]);
      case (scalar)
        C0: c0 = value;
        C2: c2 = value;
        R2: r2 = value;
        C3: c3 = value;
        default: r3 = value;
      endcase
    end
    $fclose(file);

    // completeness
    if (reading >= 0)
      $fatal(1, "nb_biquad: %s: path %s ends after %0d of its %0d points", file_name, path_name(reading), points_read, points[reading]);
    for (scalar = 0; scalar < SCALARS; scalar++)
      if (scalar_line[scalar] == 0) $fatal(1, "nb_biquad: %s: %s is missing", file_name, scalar_name(scalar));
    for (path = 0; path < PATHS; path++)
      if (path_line[path] == 0) $fatal(1, "nb_biquad: %s: path %s is missing", file_name, path_name(path));
    if (trim_default_line == 0) $fatal(1, "nb_biquad: %s: trim_default is missing", file_name);
    for (code = 0; code < TRIM_CODES; code++)
      if (trim_line[code] == 0) $fatal(1, "nb_biquad: %s: trim code %0d is missing", file_name, code);
    if ($abs(trim_current[trim_default] - 1.0) > 1.0e-6 || $abs(trim_gm[trim_default] - 1.0) > 1.0e-6)
      $fatal(1, "nb_biquad: %s: the ratios at the default trim code %0d are %g and %g, not 1", file_name, trim_default,
             trim_current[trim_default], trim_gm[trim_default]);

    // span of the V0 tables
    v0_lowest = first_voltage[GM0_V0];
    v0_highest = last_voltage(GM0_V0);
    for (path = 0; path < PATHS; path++) begin
      if (driving_node(path) == NODE_V0) begin
        if (first_voltage[path] < v0_lowest) v0_lowest = first_voltage[path];
        if (last_voltage(path) > v0_highest) v0_highest = last_voltage(path);
      end
    end
    loaded = 1;
  endtask

  // tables

  function automatic real last_voltage(input int path);
    return first_voltage[path] + (points[path] - 1) * voltage_step[path];
  endfunction

  function automatic real lookup(input int path, input real voltage);
    real position;
    int index;
    position = (voltage - first_voltage[path]) / voltage_step[path];
    if (position <= 0.0) return table_current[path][0];
    if (position >= points[path] - 1) return table_current[path][points[path] - 1];
    index = int'($floor(position));
    return table_current[path][index] + (position - index) * (table_current[path][index + 1] - table_current[path][index]);
  endfunction

  function automatic real table_slope(input int path, input real voltage);
    real position;
    int index;
    position = (voltage - first_voltage[path]) / voltage_step[path];
    if (position < 0.0 || position >= points[path] - 1) return 0.0;
    index = int'($floor(position));
    return (table_current[path][index + 1] - table_current[path][index]) / voltage_step[path];
  endfunction

  // voltage for a given current
  task automatic table_root(input int path, input real current, output real voltage, output bit found);
    real below;
    real above;
    found = 0;
    voltage = 0.0;
    for (int index = 0; index + 1 < points[path]; index++) begin
      below = table_current[path][index] - current;
      above = table_current[path][index + 1] - current;
      if (below == 0.0) begin
        voltage = first_voltage[path] + index * voltage_step[path];
        found = 1;
        return;
      end
      if ((below < 0.0) != (above < 0.0)) begin
        voltage = first_voltage[path] + (index + below / (below - above)) * voltage_step[path];
        found = 1;
        return;
      end
    end
    if (table_current[path][points[path] - 1] == current) begin
      voltage = last_voltage(path);
      found = 1;
    end
  endtask

  // trim

  // Icarus's $isunknown reports these pins unknown whatever they hold, so the reduction tests them instead.
  function automatic int trim_code();
    if ((^{trim3, trim2, trim1, trim0}) === 1'bx) $fatal(1, "nb_biquad: TRIM0 to TRIM3 are not all driven");
    return {trim3, trim2, trim1, trim0};
  endfunction

  // the paths of Gm2 and Gm3
  function automatic bit integrating(input int path);
    return driving_node(path) != NODE_V0;
  endfunction

  // Each step reads the pins once, because a lookup that read them would slow the model by a third.
  task automatic read_trim;
    integrator_current_scale = trim_current[trim_code()];
    integrator_voltage_scale = trim_gm[trim_code()] / trim_current[trim_code()];
  endtask

  function automatic real current_scale(input int path);
    if (!integrating(path)) return 1.0;
    return integrator_current_scale;
  endfunction

  function automatic real voltage_scale(input int path);
    if (!integrating(path)) return 1.0;
    return integrator_voltage_scale;
  endfunction

  // TRIM moves R in nb_bias and scales the tails of every OTA with IB and their pairs' gm with the constant-gm law.
  // A path of Gm2 or Gm3 then delivers ib * table(gm / ib * v), whose slope is gm times the table's and whose tail is ib times.
  // Gm0 and Gm1 scale alike, and only their ratio enters H0, f0 and Q, so their tables stay at the default code.
  function automatic real transfer(input int path, input real voltage);
    return current_scale(path) * lookup(path, voltage_scale(path) * voltage);
  endfunction

  function automatic real transfer_slope(input int path, input real voltage);
    return current_scale(path) * voltage_scale(path) * table_slope(path, voltage_scale(path) * voltage);
  endfunction

  task automatic transfer_root(input int path, input real current, output real voltage, output bit found);
    table_root(path, current / current_scale(path), voltage, found);
    voltage = voltage / voltage_scale(path);
  endtask

  // stepping

  function automatic real node_voltage(input int node, input real node_v0, input real node_v1, input real node_v2);
    case (node)
      NODE_V0: return node_v0;
      NODE_V1: return node_v1;
      default: return node_v2;
    endcase
  endfunction

  // A path is a first-order lag, tau dI/dt = table(v) - I, which matches Gm(1 - s tau) to first order in omega tau.
  // The literal form would put a right-half-plane pole on the Gm0 loop at V0, so it is not used.
  function automatic real lagged(input int path, input real voltage);
    real ratio;
    if (tau[path] == 0.0) return transfer(path, voltage);
    if (!history) begin
      ratio = tau[path] / time_step;
      return (transfer(path, voltage) + ratio * path_current[path]) / (1.0 + ratio);
    end
    ratio = tau[path] / (2.0 * time_step);
    return (transfer(path, voltage) + ratio * (4.0 * path_current[path] - previous_current[path])) / (1.0 + 3.0 * ratio);
  endfunction

  function automatic real v0_charging(input real next_v0);
    if (!history) return c0 * (next_v0 - v0) / time_step;
    return c0 * (3.0 * next_v0 - 4.0 * v0 + previous_v0) / (2.0 * time_step);
  endfunction

  // The capacitor states take the trapezoidal rule, which leaves the integrators without phase error.
  // V0 and the lags take the second-order backward difference, which damps a parasitic much faster than the step
  // as backward Euler would, without its first-order phase error. Backward Euler takes the first step after a change of step.
  function automatic real v0_residual(input real next_v0);
    next_current[GM0_V0] = lagged(GM0_V0, next_v0);
    next_current[GM1_V1] = lagged(GM1_V1, next_v0);
    next_vc2 = vc2 + time_step / (2.0 * c2) * (path_current[GM1_V1] + next_current[GM1_V1]);
    next_v1 = next_vc2 + r2 * next_current[GM1_V1];

    next_current[GM2_V2] = lagged(GM2_V2, next_v1);
    next_current[GM2_V0] = lagged(GM2_V0, next_v1);
    next_vc3 = vc3 + time_step / (2.0 * c3) * (path_current[GM2_V2] + next_current[GM2_V2]);
    next_v2 = next_vc3 + r3 * next_current[GM2_V2];

    next_current[GM3_V0] = lagged(GM3_V0, next_v2);

    return v0_charging(next_v0) - (iin + next_current[GM0_V0] + next_current[GM2_V0] + next_current[GM3_V0]);
  endfunction

  // The residual rises with V0 whenever every table is monotonic, so bisection always finds the root.
  function automatic real bisect_v0();
    real low;
    real high;
    real middle;
    low = v0_lowest;
    high = v0_highest;
    if (v0_residual(low) >= 0.0) return low;
    if (v0_residual(high) <= 0.0) return high;
    for (int iteration = 0; iteration < 200 && high - low > V0_TOLERANCE; iteration++) begin
      middle = 0.5 * (low + high);
      if (v0_residual(middle) < 0.0) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // V0 is held within the span of its tables, as the supply would hold the node, because every current beyond it is at its tail.
  // An input that the paths cannot sink then leaves V0 at an end of that span instead of running away.
  function automatic real solve_v0();
    real guess;
    real residual;
    real previous_guess;
    real previous_residual;
    real change;
    guess = v0;
    residual = v0_residual(guess);
    if (!(v0_slope > 0.0)) v0_slope = (v0_residual(guess + V0_PROBE) - residual) / V0_PROBE;

    // secant steps, then bisection
    for (int iteration = 0; iteration < 8 && v0_slope > 0.0; iteration++) begin
      change = residual / v0_slope;
      if ($abs(change) <= V0_TOLERANCE) begin
        guess = guess - change;
        if (guess < v0_lowest) return v0_lowest;
        if (guess > v0_highest) return v0_highest;
        return guess;
      end
      previous_guess = guess;
      previous_residual = residual;
      guess = guess - change;
      residual = v0_residual(guess);
      if ($abs(guess - previous_guess) > V0_PROBE) v0_slope = (residual - previous_residual) / (guess - previous_guess);
    end
    v0_slope = 0.0;
    return bisect_v0();
  endfunction

  // Power-down turns every tail off, so no output carries current.
  task automatic update_outputs;
    if (pd === 1'b1) begin
      ilp = 0.0;
      ihp = 0.0;
      ibp = 0.0;
      ibs = 0.0;
      iap = 0.0;
      return;
    end
    ilp = path_current[GM3_LP];
    ihp = path_current[GM1_HP];
    ibp = path_current[GM2_BP];
    ibs = path_current[GM1_BS] + path_current[GM3_BS];
    iap = path_current[GM1_AP] + path_current[GM2_AP] + path_current[GM3_AP];
  endtask

  task automatic set_time_step(input real seconds);
    if (!(seconds > 0.0)) $fatal(1, "nb_biquad: time step %g s is not positive", seconds);
    if (seconds != time_step) history = 0;
    time_step = seconds;
    v0_slope = 0.0;
  endtask

  // power-down takes effect between steps as well
  always @(pd) update_outputs();

  // In power-down nothing charges or discharges V0, V1 and V2 and no lag moves, so every state holds until PD falls.
  task automatic advance;
    real next_v0;
    if (!loaded) $fatal(1, "nb_biquad: advance before a parameter file is loaded");
    if (!(time_step > 0.0)) $fatal(1, "nb_biquad: advance before the time step is set");
    if (pd !== 1'b0 && pd !== 1'b1) $fatal(1, "nb_biquad: PD is not driven");
    read_trim();
    if (pd) begin
      update_outputs();
      return;
    end

    next_v0 = solve_v0();
    void'(v0_residual(next_v0));

    // output copies
    next_current[GM1_HP] = lagged(GM1_HP, next_v0);
    next_current[GM1_BS] = lagged(GM1_BS, next_v0);
    next_current[GM1_AP] = lagged(GM1_AP, next_v0);
    next_current[GM2_BP] = lagged(GM2_BP, next_v1);
    next_current[GM2_AP] = lagged(GM2_AP, next_v1);
    next_current[GM3_BS] = lagged(GM3_BS, next_v2);
    next_current[GM3_AP] = lagged(GM3_AP, next_v2);
    next_current[GM3_LP] = lagged(GM3_LP, next_v2);

    previous_v0 = v0;
    v0 = next_v0;
    vc2 = next_vc2;
    vc3 = next_vc3;
    v1 = next_v1;
    v2 = next_v2;
    for (int path = 0; path < PATHS; path++) begin
      previous_current[path] = path_current[path];
      path_current[path] = next_current[path];
    end
    history = 1;
    update_outputs();
  endtask

  // At DC, C2 and C3 carry no current, so gm1_v1 and gm2_v2 set V0 and V1, and gm3_v0 balances V0.
  task automatic find_operating_point;
    bit found;
    if (!loaded) $fatal(1, "nb_biquad: operating point before a parameter file is loaded");
    if (pd !== 1'b0 && pd !== 1'b1) $fatal(1, "nb_biquad: PD is not driven");
    read_trim();
    transfer_root(GM1_V1, 0.0, v0, found);
    if (!found) $fatal(1, "nb_biquad: no DC point, path gm1_v1 never crosses zero current so C2 cannot settle");
    transfer_root(GM2_V2, 0.0, v1, found);
    if (!found) $fatal(1, "nb_biquad: no DC point, path gm2_v2 never crosses zero current so C3 cannot settle");
    transfer_root(GM3_V0, -(iin + transfer(GM0_V0, v0) + transfer(GM2_V0, v1)), v2, found);
    if (!found) $fatal(1, "nb_biquad: no DC point, path gm3_v0 cannot cancel the DC current at V0");
    for (int path = 0; path < PATHS; path++)
      path_current[path] = transfer(path, node_voltage(driving_node(path), v0, v1, v2));
    vc2 = v1 - r2 * path_current[GM1_V1];
    vc3 = v2 - r3 * path_current[GM2_V2];
    previous_v0 = v0;
    for (int path = 0; path < PATHS; path++) previous_current[path] = path_current[path];
    history = 1;
    v0_slope = 0.0;
    update_outputs();
  endtask

  task automatic multiply(input real a_real, input real a_imaginary, input real b_real, input real b_imaginary,
                          output real product_real, output real product_imaginary);
    product_real = a_real * b_real - a_imaginary * b_imaginary;
    product_imaginary = a_real * b_imaginary + a_imaginary * b_real;
  endtask

  // The same state equations solved in phasors about the operating point, with each lag as 1/(1 + j omega tau).
  task automatic small_signal_response(input real frequency);
    real omega;
    real slope;
    real denominator;
    real gain_real [0:PATHS-1];
    real gain_imaginary [0:PATHS-1];
    real v1_real;
    real v1_imaginary;
    real v2_real;
    real v2_imaginary;
    real v0_real;
    real v0_imaginary;
    real stage_real;
    real stage_imaginary;
    real node_real;
    real node_imaginary;
    real term_real;
    real term_imaginary;

    omega = 2.0 * PI * frequency;
    read_trim();
    for (int path = 0; path < PATHS; path++) begin
      slope = transfer_slope(path, node_voltage(driving_node(path), v0, v1, v2));
      denominator = 1.0 + omega * tau[path] * omega * tau[path];
      gain_real[path] = slope / denominator;
      gain_imaginary[path] = -slope * omega * tau[path] / denominator;
    end

    // V1 and V2 per volt at V0
    multiply(gain_real[GM1_V1], gain_imaginary[GM1_V1], r2, -1.0 / (omega * c2), v1_real, v1_imaginary);
    multiply(gain_real[GM2_V2], gain_imaginary[GM2_V2], r3, -1.0 / (omega * c3), stage_real, stage_imaginary);
    multiply(v1_real, v1_imaginary, stage_real, stage_imaginary, v2_real, v2_imaginary);

    // V0 per ampere of iin
    node_real = -gain_real[GM0_V0];
    node_imaginary = omega * c0 - gain_imaginary[GM0_V0];
    multiply(gain_real[GM2_V0], gain_imaginary[GM2_V0], v1_real, v1_imaginary, term_real, term_imaginary);
    node_real = node_real - term_real;
    node_imaginary = node_imaginary - term_imaginary;
    multiply(gain_real[GM3_V0], gain_imaginary[GM3_V0], v2_real, v2_imaginary, term_real, term_imaginary);
    node_real = node_real - term_real;
    node_imaginary = node_imaginary - term_imaginary;
    denominator = node_real * node_real + node_imaginary * node_imaginary;
    v0_real = node_real / denominator;
    v0_imaginary = -node_imaginary / denominator;
    multiply(v1_real, v1_imaginary, v0_real, v0_imaginary, v1_real, v1_imaginary);
    multiply(v2_real, v2_imaginary, v0_real, v0_imaginary, v2_real, v2_imaginary);

    // outputs
    for (int index = 0; index < 5; index++) begin
      response_real[index] = 0.0;
      response_imaginary[index] = 0.0;
    end
    if (pd === 1'b1) return;
    for (int path = 0; path < PATHS; path++) begin
      case (driving_node(path))
        NODE_V0: multiply(gain_real[path], gain_imaginary[path], v0_real, v0_imaginary, term_real, term_imaginary);
        NODE_V1: multiply(gain_real[path], gain_imaginary[path], v1_real, v1_imaginary, term_real, term_imaginary);
        default: multiply(gain_real[path], gain_imaginary[path], v2_real, v2_imaginary, term_real, term_imaginary);
      endcase
      if (output_of(path) >= 0) begin
        response_real[output_of(path)] = response_real[output_of(path)] + term_real;
        response_imaginary[output_of(path)] = response_imaginary[output_of(path)] + term_imaginary;
      end
    end
  endtask

  // small-signal omega0 and omega0/Q
  task automatic small_signal(output real omega0, output real bandwidth);
    real gm0;
    real gm1;
    real gm2;
    real gm2_feedback;
    real gm3_feedback;
    real product;
    read_trim();
    gm0 = -transfer_slope(GM0_V0, v0);
    gm1 = -transfer_slope(GM1_V1, v0);
    gm2 = -transfer_slope(GM2_V2, v1);
    gm2_feedback = transfer_slope(GM2_V0, v1);
    gm3_feedback = -transfer_slope(GM3_V0, v2);
    omega0 = 0.0;
    bandwidth = 0.0;
    if (!(gm0 > 0.0)) return;
    product = gm1 * gm2 * gm3_feedback / (gm0 * c2 * c3);
    if (product > 0.0) omega0 = $sqrt(product);
    bandwidth = gm1 * gm2_feedback / (gm0 * c2);
  endtask

endmodule
