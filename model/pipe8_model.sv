// Real-number model of pipe8: the sampler, six 1.5-bit stages in three identical stage pairs, the
// 2-bit flash and the digital correction. Voltages are differential, in volts. Every stage computes
// vout = g (vin - vos) - d r + m vprev + n, where vprev is the residue that the pair's shared output
// carried one sample earlier, and the parameters come from the fit of the model bench.

module pipe8_model;

  localparam int STAGES = 6;
  localparam real PI = 3.14159265358979323846;

  // fitted parameters, index 0 for stage a and 1 for stage b of a pair
  real gain [0:1];
  real dac_step [0:1];
  real offset [0:1];
  real memory [0:1];
  real high_threshold [0:1];
  real low_threshold [0:1];
  real flash_threshold [0:2];
  real sampler_gain;
  real sampler_cubic;
  real sampling_noise;
  real amplification_noise;

  // state of the converter
  real previous_b [0:2];
  int seed;
  bit noisy;

  // parameter file, one "name value" a line, each of these names exactly once
  string names [0:18] = '{"gain_a", "gain_b", "dac_step_a", "dac_step_b", "offset_a", "offset_b",
                          "memory_a", "memory_b", "threshold_ah", "threshold_al", "threshold_bh",
                          "threshold_bl", "threshold_f2", "threshold_f1", "threshold_f0",
                          "sampler_gain", "sampler_cubic", "sampling_noise", "amplification_noise"};

  task automatic read_parameters(input string path);
    int handle, fields, found;
    string name;
    real value;
    real values [0:18];
    bit given [0:18];
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model: no parameter file %s", path);
    foreach (given[index]) given[index] = 0;
    while (!$feof(handle)) begin
      fields = $fscanf(handle, "%s %f\n", name, value);
      if (fields == -1) break;
      if (fields != 2) $fatal(1, "model: garbled line in %s near %s", path, name);
      found = -1;
      foreach (names[index]) if (names[index] == name) found = index;
      if (found < 0) $fatal(1, "model: unknown parameter %s in %s", name, path);
      if (given[found]) $fatal(1, "model: %s gives %s twice", path, name);
      values[found] = value;
      given[found] = 1;
    end
    $fclose(handle);
    foreach (given[index]) if (!given[index]) $fatal(1, "model: %s gives no %s", path, names[index]);

    gain = '{values[0], values[1]};
    dac_step = '{values[2], values[3]};
    offset = '{values[4], values[5]};
    memory = '{values[6], values[7]};
    high_threshold = '{values[8], values[10]};
    low_threshold = '{values[9], values[11]};
    flash_threshold = '{values[12], values[13], values[14]};
    sampler_gain = values[15];
    sampler_cubic = values[16];
    sampling_noise = values[17];
    amplification_noise = values[18];
  endtask

  // Gaussian sample by Box-Muller from the seeded $random stream
  function automatic real gaussian(input real sigma);
    real first, second;
    if (!noisy || sigma == 0.0) return 0.0;
    first = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    second = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    return sigma * $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

  function automatic real sampler(input real vin);
    return sampler_gain * vin + sampler_cubic * vin * vin * vin + gaussian(sampling_noise);
  endfunction

  function automatic real stage(input int side, input real vin, input int d, input real vprev, input real n);
    return gain[side] * (vin - offset[side]) - d * dac_step[side] + memory[side] * vprev + n;
  endfunction

  // Output noise of a stage: stage 1 adds its amplification noise, and every later stage also
  // the kT/C of its own sampling, both referred to its input and taken through its gain of 2.
  function automatic real stage_noise(input int index);
    if (index == 1) return 2.0 * gaussian(amplification_noise);
    return 2.0 * gaussian($sqrt(sampling_noise ** 2 + amplification_noise ** 2));
  endfunction

  // One sample through the converter: the raw decisions (S1H S1L ... S6H S6L F2 F1 F0, as
  // 0 and 1 characters) and the corrected code
  task automatic convert(input real x, output int code, output string decisions);
    real residue, next;
    int side, pair, high, low, flash;
    residue = sampler(x);
    code = 0;
    decisions = "";
    for (int index = 1; index <= STAGES; index++) begin
      side = (index + 1) % 2;
      pair = (index - 1) / 2;
      high = residue > high_threshold[side];
      low = residue > low_threshold[side];
      next = stage(side, residue, high + low - 1, previous_b[pair], stage_noise(index));
      if (side == 1) previous_b[pair] = next;
      residue = next;
      code += (high + low) << (STAGES + 1 - index);
      decisions = {decisions, high ? "1" : "0", low ? "1" : "0"};
    end
    flash = 0;
    for (int index = 0; index < 3; index++) begin
      flash += residue > flash_threshold[index];
      decisions = {decisions, residue > flash_threshold[index] ? "1" : "0"};
    end
    code += flash;
  endtask

  // coherent sine record, one code a line, and on request the raw decisions of each sample
  task automatic record(input string path, input int samples, input int cycles, input real amplitude,
                        input real phase, input string decisions_path);
    int handle, raw, code;
    real x;
    string decisions;
    handle = $fopen(path, "w");
    if (handle == 0) $fatal(1, "model: cannot write %s", path);
    raw = 0;
    if (decisions_path != "") begin
      raw = $fopen(decisions_path, "w");
      if (raw == 0) $fatal(1, "model: cannot write %s", decisions_path);
    end
    for (int index = 0; index < samples; index++) begin
      x = amplitude * $sin(2.0 * PI * cycles * index / samples + phase);
      convert(x, code, decisions);
      $fdisplay(handle, "%0d", code);
      if (raw != 0) $fdisplay(raw, "%s", decisions);
    end
    $fclose(handle);
    if (raw != 0) $fclose(raw);
  endtask

  // The stage pair driven with given decisions, noiseless and without the sampler, as the
  // transistors see a held level: each row of the input holds the converter input, the previous
  // stage-b residue, ah, al, bh and bl, and each output row the two residues.
  task automatic drive_levels(input string inputs, input string outputs);
    int source, sink, fields, rows, ah, al, bh, bl;
    real x, vprev, residue_a, residue_b;
    source = $fopen(inputs, "r");
    if (source == 0) $fatal(1, "model: no level file %s", inputs);
    sink = $fopen(outputs, "w");
    if (sink == 0) $fatal(1, "model: cannot write %s", outputs);
    rows = 0;
    while (!$feof(source)) begin
      fields = $fscanf(source, "%f %f %d %d %d %d\n", x, vprev, ah, al, bh, bl);
      if (fields == -1) break;
      if (fields != 6) $fatal(1, "model: garbled row %0d in %s", rows + 1, inputs);
      residue_a = stage(0, x, ah + al - 1, vprev, 0.0);
      residue_b = stage(1, residue_a, bh + bl - 1, vprev, 0.0);
      $fdisplay(sink, "%.9e %.9e", residue_a, residue_b);
      rows++;
    end
    $fclose(source);
    $fclose(sink);
    if (rows == 0) $fatal(1, "model: %s holds no rows", inputs);
  endtask

  initial begin
    string parameters, path, levels;
    int samples, cycles;
    real amplitude, phase;
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "model: +parameters=FILE missing");
    read_parameters(parameters);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    foreach (previous_b[pair]) previous_b[pair] = 0.0;
    if ($value$plusargs("levels=%s", levels)) begin
      if (!$value$plusargs("residues=%s", path)) $fatal(1, "model: +residues=FILE missing");
      noisy = 0;
      drive_levels(levels, path);
    end else begin
      if (!$value$plusargs("codes=%s", path)) $fatal(1, "model: +codes=FILE or +levels=FILE missing");
      if (!$value$plusargs("samples=%d", samples)) $fatal(1, "model: +samples=N missing");
      if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model: +cycles=N missing");
      if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model: +amplitude=V missing");
      if (!$value$plusargs("phase=%f", phase)) phase = 0.3;
      noisy = !$test$plusargs("noiseless");
      if (!$value$plusargs("decisions=%s", levels)) levels = "";
      record(path, samples, cycles, amplitude, phase, levels);
    end
    $finish;
  end

endmodule
