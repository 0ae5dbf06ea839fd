module nb_biquad_measure;

  import nb_biquad_paths::*;

  parameter bit STANDALONE = 1;

  localparam int MAX_SAMPLES = 400000;
  localparam real MAX_TONE_STEPS = 2.0e7;
  localparam int MAX_FREQUENCIES = 1000;
  localparam int GRID = 41;
  localparam int HARMONICS = 10;
  localparam real STEP_CURRENT = 1.0e-9;
  localparam real GOLDEN = 0.38196601125010515;

  // A record stops this many time constants of the slowest pole after its step or its tone starts.
  localparam real SETTLE_TIME_CONSTANTS = 20.0;

  real iin = 0.0;
  logic pd = 1'b0;
  logic trim0 = 1'b0;
  logic trim1 = 1'b0;
  logic trim2 = 1'b0;
  logic trim3 = 1'b0;
  real ilp;
  real ihp;
  real ibp;
  real ibs;
  real iap;

  nb_biquad model (
    .iin(iin),
    .pd(pd),
    .trim0(trim0),
    .trim1(trim1),
    .trim2(trim2),
    .trim3(trim3),
    .ilp(ilp),
    .ihp(ihp),
    .ibp(ibp),
    .ibs(ibs),
    .iap(iap)
  );

  real steps_per_period = 500.0;

  // the trim code to run at, or the parameter file's default where negative
  int trim_request = -1;
  real omega0_estimate;
  real bandwidth_estimate;
  real decay_rate;
  real sample_step;
  int samples;
  real step_change [0:OUTPUTS-1][0:MAX_SAMPLES-1];
  real period_sample [0:MAX_SAMPLES-1];
  real frequency_list [0:MAX_FREQUENCIES-1];
  int frequency_count;
  real transfer_real;
  real transfer_imaginary;

  function automatic string output_name(input int index);
    case (index)
      LP: return "lp";
      HP: return "hp";
      BP: return "bp";
      BS: return "bs";
      default: return "ap";
    endcase
  endfunction

  function automatic real output_current(input int index);
    case (index)
      LP: return ilp;
      HP: return ihp;
      BP: return ibp;
      BS: return ibs;
      default: return iap;
    endcase
  endfunction

  // Whole variables on the model's pins, because Icarus passes them on at once and a bit of a vector only after a delay.
  task automatic drive_trim(input int code);
    trim0 = code[0];
    trim1 = code[1];
    trim2 = code[2];
    trim3 = code[3];
  endtask

  task automatic prepare(input string params);
    model.load(params);
    drive_trim(trim_request < 0 ? model.trim_default : trim_request);
    iin = 0.0;
    model.find_operating_point();
    model.small_signal(omega0_estimate, bandwidth_estimate);
    if (!(omega0_estimate > 0.0 && bandwidth_estimate > 0.0))
      $fatal(1, "nb_biquad_measure: %s: the path slopes at the DC point give no stable resonance (omega0 %g rad/s, omega0/Q %g rad/s)",
             params, omega0_estimate, bandwidth_estimate);

    // slowest pole, which is real below Q = 0.5
    if (bandwidth_estimate <= 2.0 * omega0_estimate)
      decay_rate = 0.5 * bandwidth_estimate;
    else
      decay_rate = 0.5 * bandwidth_estimate - $sqrt(0.25 * bandwidth_estimate * bandwidth_estimate - omega0_estimate * omega0_estimate);
  endtask

  function automatic real estimated_f0();
    return omega0_estimate / (2.0 * PI);
  endfunction

  // small-signal step response

  task automatic record_step(input real time_step);
    real previous [0:OUTPUTS-1];
    real length;
    real largest;
    real tail;
    int tail_start;

    model.set_time_step(time_step);
    sample_step = time_step;
    length = $ceil(SETTLE_TIME_CONSTANTS / (decay_rate * time_step));
    if (length > MAX_SAMPLES)
      $fatal(1, "nb_biquad_measure: the step response needs %g samples, more than %0d", length, MAX_SAMPLES);
    samples = int'(length);

    // settle about the operating point
    iin = 0.0;
    model.find_operating_point();
    for (int step = 0; step < int'(steps_per_period); step++) model.advance();
    for (int index = 0; index < OUTPUTS; index++) previous[index] = output_current(index);

    iin = STEP_CURRENT;
    for (int step = 0; step < samples; step++) begin
      model.advance();
      for (int index = 0; index < OUTPUTS; index++) begin
        step_change[index][step] = output_current(index) - previous[index];
        previous[index] = output_current(index);
      end
    end
    iin = 0.0;

    // The record is cut at its end, so its last tenth must have died away.
    largest = 0.0;
    tail = 0.0;
    tail_start = samples - samples / 10;
    for (int index = 0; index < OUTPUTS; index++) begin
      for (int step = 0; step < samples; step++) begin
        if ($abs(step_change[index][step]) > largest) largest = $abs(step_change[index][step]);
        if (step >= tail_start && $abs(step_change[index][step]) > tail) tail = $abs(step_change[index][step]);
      end
    end
    if (!(largest > 0.0)) $fatal(1, "nb_biquad_measure: no output responds to the input step");
    if (!(tail <= 1.0e-6 * largest))
      $fatal(1, "nb_biquad_measure: the step response has not decayed after %0d steps of %g s (tail %g of its largest change)",
             samples, time_step, tail / largest);
  endtask

  // H = sum of the output's changes weighted by exp(-j omega t), over the input step.
  // The differenced sum is the sampled system's own transfer function, so no window is needed.
  function automatic void transfer(input int index, input real frequency);
    real angle;
    real cosine;
    real sine;
    real phasor_real;
    real phasor_imaginary;
    real rotated;
    angle = 2.0 * PI * frequency * sample_step;
    cosine = $cos(angle);
    sine = -$sin(angle);
    phasor_real = 1.0;
    phasor_imaginary = 0.0;
    transfer_real = 0.0;
    transfer_imaginary = 0.0;
    for (int step = 0; step < samples; step++) begin
      transfer_real = transfer_real + step_change[index][step] * phasor_real;
      transfer_imaginary = transfer_imaginary + step_change[index][step] * phasor_imaginary;
      rotated = phasor_real * cosine - phasor_imaginary * sine;
      phasor_imaginary = phasor_real * sine + phasor_imaginary * cosine;
      phasor_real = rotated;
    end
    transfer_real = transfer_real / STEP_CURRENT;
    transfer_imaginary = transfer_imaginary / STEP_CURRENT;
  endfunction

  function automatic real magnitude(input int index, input real frequency);
    transfer(index, frequency);
    return $sqrt(transfer_real * transfer_real + transfer_imaginary * transfer_imaginary);
  endfunction

  function automatic real phase_degrees(input int index, input real frequency);
    transfer(index, frequency);
    return $atan2(transfer_imaginary, transfer_real) * 180.0 / PI;
  endfunction

  // record resolving the highest frequency
  task automatic record_response(input real highest_frequency);
    real time_step;
    time_step = 1.0 / (steps_per_period * estimated_f0());
    if (highest_frequency > 0.0 && 1.0 / (200.0 * highest_frequency) < time_step)
      time_step = 1.0 / (200.0 * highest_frequency);
    record_step(time_step);
  endtask

  // band-pass f0 and Q

  function automatic real grid_frequency(input int index);
    return estimated_f0() * $pow(10.0, (index - (GRID - 1) / 2) / 20.0);
  endfunction

  // level crossing of |BP|
  function automatic real band_edge(input real inner, input real outer, input real level);
    real middle;
    for (int iteration = 0; iteration < 40; iteration++) begin
      middle = $sqrt(inner * outer);
      if (magnitude(BP, middle) >= level) inner = middle;
      else outer = middle;
    end
    return $sqrt(inner * outer);
  endfunction

  task automatic measure_f0(output real f0, output real quality);
    real grid_magnitude [0:GRID-1];
    int peak_index;
    real low;
    real high;
    real left;
    real right;
    real left_magnitude;
    real right_magnitude;
    real peak;
    real level;
    real lower_edge;
    real upper_edge;
    int index;

    record_step(1.0 / (steps_per_period * estimated_f0()));

    // two-decade coarse grid
    peak_index = 0;
    for (index = 0; index < GRID; index++) begin
      grid_magnitude[index] = magnitude(BP, grid_frequency(index));
      if (grid_magnitude[index] > grid_magnitude[peak_index]) peak_index = index;
    end
    if (peak_index == 0 || peak_index == GRID - 1)
      $fatal(1, "nb_biquad_measure: the band-pass peak lies outside %g Hz to %g Hz", grid_frequency(0), grid_frequency(GRID - 1));

    // golden-section peak search
    low = $ln(grid_frequency(peak_index - 1));
    high = $ln(grid_frequency(peak_index + 1));
    left = low + GOLDEN * (high - low);
    right = high - GOLDEN * (high - low);
    left_magnitude = magnitude(BP, $exp(left));
    right_magnitude = magnitude(BP, $exp(right));
    for (int iteration = 0; iteration < 40; iteration++) begin
      if (left_magnitude >= right_magnitude) begin
        high = right;
        right = left;
        right_magnitude = left_magnitude;
        left = low + GOLDEN * (high - low);
        left_magnitude = magnitude(BP, $exp(left));
      end else begin
        low = left;
        left = right;
        left_magnitude = right_magnitude;
        right = high - GOLDEN * (high - low);
        right_magnitude = magnitude(BP, $exp(right));
      end
    end
    peak = magnitude(BP, $exp(0.5 * (low + high)));
    if (grid_magnitude[peak_index] > peak) peak = grid_magnitude[peak_index];
    level = peak / $sqrt(2.0);

    // edges at 1/sqrt(2) of the peak
    index = peak_index;
    while (index > 0 && grid_magnitude[index - 1] >= level) index--;
    if (index == 0) $fatal(1, "nb_biquad_measure: |BP| stays above 1/sqrt(2) of its peak down to %g Hz", grid_frequency(0));
    lower_edge = band_edge(grid_frequency(index), grid_frequency(index - 1), level);
    index = peak_index;
    while (index < GRID - 1 && grid_magnitude[index + 1] >= level) index++;
    if (index == GRID - 1) $fatal(1, "nb_biquad_measure: |BP| stays above 1/sqrt(2) of its peak up to %g Hz", grid_frequency(GRID - 1));
    upper_edge = band_edge(grid_frequency(index), grid_frequency(index + 1), level);

    f0 = $sqrt(lower_edge * upper_edge);
    quality = f0 / (upper_edge - lower_edge);
  endtask

  // distortion

  // THD of one period, harmonics 2 to 10
  function automatic real distortion_dbc(input int count);
    real angle;
    real real_part;
    real imaginary_part;
    real fundamental;
    real harmonics;
    harmonics = 0.0;
    fundamental = 0.0;
    if (count < 2 * HARMONICS + 1) $fatal(1, "nb_biquad_measure: %0d samples cannot resolve %0d harmonics", count, HARMONICS);
    for (int harmonic = 1; harmonic <= HARMONICS; harmonic++) begin
      real_part = 0.0;
      imaginary_part = 0.0;
      for (int sample = 0; sample < count; sample++) begin
        angle = 2.0 * PI * ((harmonic * sample) % count) / count;
        real_part = real_part + period_sample[sample] * $cos(angle);
        imaginary_part = imaginary_part - period_sample[sample] * $sin(angle);
      end
      if (harmonic == 1) fundamental = real_part * real_part + imaginary_part * imaginary_part;
      else harmonics = harmonics + real_part * real_part + imaginary_part * imaginary_part;
    end
    if (!(fundamental > 0.0)) $fatal(1, "nb_biquad_measure: the output has no fundamental");
    return 10.0 * $log10(harmonics / fundamental);
  endfunction

  task automatic measure_thd(input real tone, input real amplitude, output real thd_dbc);
    real period_length;
    real settle_periods;
    int per_period;
    int periods;
    int step;
    period_length = $ceil(steps_per_period * estimated_f0() / tone);
    if (period_length < 200.0) period_length = 200.0;
    settle_periods = $ceil(SETTLE_TIME_CONSTANTS * tone / decay_rate);
    if (settle_periods < 5.0) settle_periods = 5.0;
    if (period_length > MAX_SAMPLES || (settle_periods + 1.0) * period_length > MAX_TONE_STEPS)
      $fatal(1, "nb_biquad_measure: a %g Hz tone needs %g periods of %g steps, more than %0d a period or %g in all",
             tone, settle_periods + 1.0, period_length, MAX_SAMPLES, MAX_TONE_STEPS);
    per_period = int'(period_length);
    periods = int'(settle_periods);

    model.set_time_step(1.0 / (tone * per_period));
    iin = 0.0;
    model.find_operating_point();

    // tone, keeping the last period
    for (step = 1; step <= (periods + 1) * per_period; step++) begin
      iin = amplitude * $sin(2.0 * PI * (step % per_period) / per_period);
      model.advance();
      if (step > periods * per_period) period_sample[step - periods * per_period - 1] = ilp;
    end
    iin = 0.0;
    thd_dbc = distortion_dbc(per_period);
  endtask

  // command line

  function automatic real positive_argument(input string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "nb_biquad_measure: +%s= is missing", name);
    if (!model.is_number(text) || !(text.atoreal() > 0.0))
      $fatal(1, "nb_biquad_measure: +%s=%s is not a positive number", name, text);
    return text.atoreal();
  endfunction

  task automatic read_frequencies(input string file_name);
    int file;
    int line_number;
    string line;
    string field;
    file = $fopen(file_name, "r");
    if (file == 0) $fatal(1, "nb_biquad_measure: cannot open frequency file '%s'", file_name);
    frequency_count = 0;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      model.split(line);
      if (model.tokens == 0 || model.token[0][0] == "#") continue;
      field = model.token[0];
      if (model.tokens != 1 || !model.is_number(field) || !(field.atoreal() > 0.0))
        $fatal(1, "nb_biquad_measure: %s:%0d: expected one positive frequency in Hz", file_name, line_number);
      if (frequency_count == MAX_FREQUENCIES)
        $fatal(1, "nb_biquad_measure: %s holds more than %0d frequencies", file_name, MAX_FREQUENCIES);
      frequency_list[frequency_count] = field.atoreal();
      frequency_count++;
    end
    $fclose(file);
    if (frequency_count == 0) $fatal(1, "nb_biquad_measure: %s holds no frequency", file_name);
  endtask

  initial if (STANDALONE) begin
    string params;
    string mode;
    string frequencies;
    string text;
    real f0;
    real quality;
    real tone;
    real amplitude;
    real thd_dbc;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "nb_biquad_measure: +params=FILE is missing");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "nb_biquad_measure: +mode= is missing (f0, response or thd)");
    if (mode != "f0" && mode != "response" && mode != "thd")
      $fatal(1, "nb_biquad_measure: unknown +mode=%s (f0, response or thd)", mode);
    if ($value$plusargs("trim=%s", text)) begin
      if (text.len() == 0 || text.len() > 2 || !model.is_digit(text[0]) || (text.len() == 2 && !model.is_digit(text[1]))
          || text.atoi() > 15)
        $fatal(1, "nb_biquad_measure: +trim=%s is not a trim code from 0 to 15", text);
      trim_request = text.atoi();
    end

    if (mode == "f0") begin
      prepare(params);
      measure_f0(f0, quality);
      $display("bp_f0_khz = %.6g", f0 / 1.0e3);
      $display("bp_q = %.6g", quality);
    end

    if (mode == "response") begin
      if (!$value$plusargs("frequencies=%s", frequencies)) $fatal(1, "nb_biquad_measure: +frequencies=FILE is missing");
      read_frequencies(frequencies);
      prepare(params);
      for (int index = 0; index < frequency_count; index++) begin
        model.small_signal_response(frequency_list[index]);
        for (int output_index = 0; output_index < OUTPUTS; output_index++) begin
          $display("response %s %.6g %.6g %.3f", output_name(output_index), frequency_list[index],
                   $sqrt(model.response_real[output_index] * model.response_real[output_index]
                         + model.response_imaginary[output_index] * model.response_imaginary[output_index]),
                   $atan2(model.response_imaginary[output_index], model.response_real[output_index]) * 180.0 / PI);
        end
      end
    end

    if (mode == "thd") begin
      tone = positive_argument("tone");
      amplitude = positive_argument("amplitude");
      prepare(params);
      measure_thd(tone, amplitude, thd_dbc);
      $display("lp_thd_dbc = %.3f", thd_dbc);
    end
    $finish(0);
  end

endmodule
