`timescale 1ns / 1ps

module modulator_model (
  input  logic       CLK,
  input  logic [3:0] PH,
  input  logic       CHOP,
  output logic [6:0] THERM
);

  localparam int  SETTINGS = 33;
  localparam real PI = 3.14159265358979323846;

  // parameter file, circuit values first and run values last
  function automatic string name_of(input int index);
    case (index)
       0: name_of = "clock_period";
       1: name_of = "r_total";
       2: name_of = "c1";
       3: name_of = "r_e";
       4: name_of = "ota1_gain";
       5: name_of = "ota1_gbw";
       6: name_of = "dac_0";
       7: name_of = "dac_1";
       8: name_of = "dac_2";
       9: name_of = "dac_3";
      10: name_of = "dac_4";
      11: name_of = "dac_5";
      12: name_of = "dac_6";
      13: name_of = "noise_density";
      14: name_of = "plate_offset";
      15: name_of = "integ2_rate";
      16: name_of = "integ2_gain";
      17: name_of = "sum_v1";
      18: name_of = "sum_v2";
      19: name_of = "direct_zero";
      20: name_of = "direct_step";
      21: name_of = "threshold_1";
      22: name_of = "threshold_2";
      23: name_of = "threshold_3";
      24: name_of = "threshold_4";
      25: name_of = "threshold_5";
      26: name_of = "threshold_6";
      27: name_of = "threshold_7";
      28: name_of = "loop_delay";
      29: name_of = "seed";
      30: name_of = "emf_dc";
      31: name_of = "emf_amplitude";
      32: name_of = "emf_frequency";
      default: name_of = "";
    endcase
  endfunction

  // Icarus 13 does not match a string case item, so the names are compared one by one
  function automatic int slot_of(input string name);
    slot_of = -1;
    for (int index = 0; index < SETTINGS; index++)
      if (name_of(index) == name)
        slot_of = index;
  endfunction

  real setting [0:SETTINGS-1];
  bit  given   [0:SETTINGS-1];

  // circuit
  real clock_period, r_total, c1, r_e, ota1_gain, ota1_gbw;
  real dac [0:6];
  real threshold [1:7];
  real noise_density, plate_offset, integ2_rate, integ2_gain;
  real sum_v1, sum_v2, direct_zero, direct_step, loop_delay;

  // stimulus, emf = emf_dc + emf_amplitude sin(2 pi emf_frequency t)
  real emf_dc, emf_amplitude, emf_frequency, angular_frequency;
  bit  input_set = 1'b0;
  bit  stimulus_changed = 1'b1;

  // states: differential voltage across C1 (V1 plus the virtual ground), virtual ground, V2
  real v_c1 = 0.0, v_ground = 0.0, v2 = 0.0;

  // time base
  real     half_period, split;
  longint  delay_edges;
  longint  edge_index = 0;
  realtime last_edge = 0.0;
  bit      ready = 1'b0;

  // transitions over half a clock (0), up to the DAC edge (1) and after it (2), 4 x 4 each
  real transition [0:47];
  real duration [0:2];
  real averaging [0:2];

  // DAC word in force, words due by the half clock they start in, last decision
  logic [6:0] dac_word;
  logic [6:0] due_word [0:3];
  bit         due      [0:3];
  logic [6:0] decision;

  // noise generator
  logic [63:0] random_state;
  real         noise_rms, spare_normal;
  bit          spare_ready = 1'b0;

  // switch states, with the values that held before a change at the current time
  logic [3:0] phase_held, phase_before;
  logic       chop_held, chop_before;
  realtime    switched = -1.0;

  integer trace_file = 0;

  task automatic read_parameters;
    string  path, line, name, text, rest;
    integer file;
    int     fields, slot;
    real    number;

    if (!$value$plusargs("model_parameters=%s", path))
      $fatal(1, "modulator_model: +model_parameters=FILE is required");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "modulator_model: cannot open %s", path);
    for (int index = 0; index < SETTINGS; index++)
      given[index] = 1'b0;

    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0)
        break;
      if ($sscanf(line, "%s", name) < 1)
        continue;
      // the count that $sscanf returns differs between simulators when the line ends early,
      // so the fields are judged by their contents
      text = "";
      rest = "";
      fields = $sscanf(line, "%s %s %s", name, text, rest);
      if (text != "" && rest == "")
        fields = $sscanf(text, "%g%s", number, rest);
      if (text == "" || rest != "" || fields == 0)
        $fatal(1, "modulator_model: %s: unreadable line '%s'", path, line);
      // a value that is neither finite nor a number fails both comparisons
      if (!(number == number) || number - number != 0.0)
        $fatal(1, "modulator_model: %s: %s is not finite", path, name);
      slot = slot_of(name);
      if (slot < 0)
        $fatal(1, "modulator_model: %s: unknown parameter %s", path, name);
      if (given[slot])
        $fatal(1, "modulator_model: %s: %s given twice", path, name);
      given[slot] = 1'b1;
      setting[slot] = number;
    end
    $fclose(file);

    for (int index = 0; index < SETTINGS; index++)
      if (!given[index])
        $fatal(1, "modulator_model: %s: %s missing", path, name_of(index));
  endtask

  task automatic take_parameters;
    clock_period  = setting[0];
    r_total       = setting[1];
    c1            = setting[2];
    r_e           = setting[3];
    ota1_gain     = setting[4];
    ota1_gbw      = setting[5];
    for (int k = 0; k < 7; k++)
      dac[k] = setting[6 + k];
    noise_density = setting[13];
    plate_offset  = setting[14];
    integ2_rate   = setting[15];
    integ2_gain   = setting[16];
    sum_v1        = setting[17];
    sum_v2        = setting[18];
    direct_zero   = setting[19];
    direct_step   = setting[20];
    for (int j = 1; j <= 7; j++)
      threshold[j] = setting[20 + j];
    loop_delay    = setting[28];
    if (!input_set) begin
      emf_dc        = setting[30];
      emf_amplitude = setting[31];
      emf_frequency = setting[32];
    end

    if (clock_period <= 0.0 || r_total <= 0.0 || c1 <= 0.0 || r_e <= 0.0 || ota1_gain <= 0.0
        || ota1_gbw <= 0.0 || integ2_rate <= 0.0 || integ2_gain <= 0.0 || noise_density < 0.0)
      $fatal(1, "modulator_model: a resistance, capacitance, gain, rate or period is not positive, or noise_density is negative");
    if (setting[29] < 0.0 || setting[29] >= 9.0e15 || setting[29] != $floor(setting[29]))
      $fatal(1, "modulator_model: seed %g is not a whole number from 0 to 9e15", setting[29]);

    // the DAC cannot move before the retiming edge, and one pending word per clock is kept
    half_period = clock_period / 2.0;
    if (loop_delay < half_period || loop_delay >= 3.0 * half_period)
      $fatal(1, "modulator_model: loop_delay %g s lies outside T/2 to 3T/2", loop_delay);
    delay_edges = loop_delay < 2.0 * half_period ? 1 : 2;
    split = loop_delay - delay_edges * half_period;
    duration[0] = half_period;
    duration[1] = split;
    duration[2] = half_period - split;
    noise_rms = noise_density / $sqrt(2.0 * half_period);
  endtask

  // exp(M h) of the augmented system d/dt [v_c1, v_ground, v2, u] = M [v_c1, v_ground, v2, u]
  real generator [0:15];
  real scaled [0:15], term [0:15], product [0:15], exponential [0:15];

  task automatic build_generator;
    real rate1, load, pole;
    rate1 = 2.0 / (r_total * c1);
    // the input loop and the 14 DAC resistors load the virtual grounds
    load  = 2.0 * (1.0 / r_total + 3.5 / r_e) / c1;
    pole  = 2.0 * PI * ota1_gbw / ota1_gain;
    for (int index = 0; index < 16; index++)
      generator[index] = 0.0;
    generator[0]  = 0.0;
    generator[1]  = -load;
    generator[3]  = rate1;
    generator[4]  = pole;
    generator[5]  = -(load + pole * (ota1_gain + 1.0));
    generator[7]  = rate1;
    generator[8]  = integ2_rate;
    generator[9]  = -integ2_rate;
    generator[10] = -integ2_rate / integ2_gain;
  endtask

  task automatic exponentiate(input real step);
    real norm, row;
    int  squarings;

    norm = 0.0;
    for (int r = 0; r < 4; r++) begin
      row = 0.0;
      for (int c = 0; c < 4; c++)
        row += (generator[4 * r + c] < 0.0 ? -generator[4 * r + c] : generator[4 * r + c]) * step;
      if (row > norm)
        norm = row;
    end
    squarings = 0;
    while (norm > 0.5) begin
      norm /= 2.0;
      squarings++;
    end

    for (int index = 0; index < 16; index++) begin
      scaled[index]      = generator[index] * step / (2.0 ** squarings);
      term[index]        = index % 5 == 0 ? 1.0 : 0.0;
      exponential[index] = term[index];
    end
    // Taylor series to 18 terms on a norm of at most 1/2, then squaring
    for (int n = 1; n <= 18; n++) begin
      for (int r = 0; r < 4; r++)
        for (int c = 0; c < 4; c++) begin
          product[4 * r + c] = 0.0;
          for (int k = 0; k < 4; k++)
            product[4 * r + c] += term[4 * r + k] * scaled[4 * k + c];
        end
      for (int index = 0; index < 16; index++) begin
        term[index] = product[index] / n;
        exponential[index] += term[index];
      end
    end
    for (int s = 0; s < squarings; s++) begin
      for (int r = 0; r < 4; r++)
        for (int c = 0; c < 4; c++) begin
          product[4 * r + c] = 0.0;
          for (int k = 0; k < 4; k++)
            product[4 * r + c] += exponential[4 * r + k] * exponential[4 * k + c];
        end
      for (int index = 0; index < 16; index++)
        exponential[index] = product[index];
    end
  endtask

  task automatic prepare_transitions;
    build_generator();
    for (int which = 0; which < 3; which++) begin
      exponentiate(duration[which]);
      for (int index = 0; index < 16; index++)
        transition[16 * which + index] = exponential[index];
    end
  endtask

  // seeded splitmix64 and Box-Muller, so that Icarus and Verilator draw the same sequence
  function automatic logic [63:0] mix(input logic [63:0] value);
    logic [63:0] z;
    z = value;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    mix = z ^ (z >> 31);
  endfunction

  task automatic uniform(output real value);
    logic [63:0] bits;
    random_state = random_state + 64'h9E3779B97F4A7C15;
    bits = mix(random_state);
    value = (real'(bits[63:11]) + 1.0) / 9007199254740992.0;
  endtask

  task automatic normal(output real value);
    real first, second, radius;
    if (spare_ready) begin
      value = spare_normal;
      spare_ready = 1'b0;
    end else begin
      uniform(first);
      uniform(second);
      radius = $sqrt(-2.0 * $ln(first));
      value = radius * $cos(2.0 * PI * second);
      spare_normal = radius * $sin(2.0 * PI * second);
      spare_ready = 1'b1;
    end
  endtask

  task set_input(input real dc, input real amplitude, input real frequency);
    emf_dc = dc;
    emf_amplitude = amplitude;
    emf_frequency = frequency;
    input_set = 1'b1;
    stimulus_changed = 1'b1;
  endtask

  // mean of the sine over each step length
  task automatic prepare_averaging;
    real half_angle;
    angular_frequency = 2.0 * PI;
    angular_frequency = angular_frequency * emf_frequency;
    for (int which = 0; which < 3; which++) begin
      half_angle = angular_frequency * duration[which] / 2.0;
      averaging[which] = half_angle == 0.0 ? 1.0 : $sin(half_angle) / half_angle;
    end
    stimulus_changed = 1'b0;
  endtask

  function automatic real dac_level(input logic [6:0] word);
    dac_level = 0.0;
    for (int k = 0; k < 7; k++)
      dac_level += word[k] ? dac[k] : -dac[k];
  endfunction

  function automatic int ones(input logic [6:0] word);
    ones = 0;
    for (int k = 0; k < 7; k++)
      ones += word[k] ? 1 : 0;
  endfunction

  task automatic evolve(input int which, input real drive);
    real next_c1, next_ground, next_v2;
    int  base;
    base = 16 * which;
    next_c1     = transition[base + 0] * v_c1 + transition[base + 1] * v_ground
                + transition[base + 2] * v2 + transition[base + 3] * drive;
    next_ground = transition[base + 4] * v_c1 + transition[base + 5] * v_ground
                + transition[base + 6] * v2 + transition[base + 7] * drive;
    next_v2     = transition[base + 8] * v_c1 + transition[base + 9] * v_ground
                + transition[base + 10] * v2 + transition[base + 11] * drive;
    v_c1     = next_c1;
    v_ground = next_ground;
    v2       = next_v2;
  endtask

  // plate and switchbox, chopper
  // the sine's argument is built in single steps, because Icarus and Verilator rounded the
  // chain of products differently in the last bit
  function automatic real plate_emf(input real start, input int which, input int chop_sign, input int phase_sign);
    real middle, emf;
    middle = start + duration[which] / 2.0;
    middle = angular_frequency * middle;
    emf = emf_amplitude * averaging[which];
    emf = emf_dc + emf * $sin(middle);
    plate_emf = chop_sign * (phase_sign == 0 ? 0.0 : emf + phase_sign * plate_offset);
  endfunction

  real quantizer, noise;
  int  chop_sign, phase_sign;
  logic [6:0] start_word;

  // one half clock, from the previous edge to this one
  task automatic advance;
    logic [3:0] phase;
    logic       chop;
    real        start;
    int         slot;

    // the values before a change at this very edge held over the half clock that ends here
    phase = switched == $realtime ? phase_before : phase_held;
    chop  = switched == $realtime ? chop_before : chop_held;
    chop_sign  = chop === 1'b1 ? 1 : chop === 1'b0 ? -1 : 0;
    phase_sign = phase === 4'b0001 || phase === 4'b0100 ? 1 : phase === 4'b0010 || phase === 4'b1000 ? -1 : 0;

    if (stimulus_changed)
      prepare_averaging();
    normal(noise);
    noise *= noise_rms;
    start = (edge_index - 1) * half_period;
    start_word = dac_word;
    slot = int'((edge_index - 1) % 4);

    if (due[slot] && split == 0.0) begin
      dac_word = due_word[slot];
      start_word = dac_word;
      evolve(0, plate_emf(start, 0, chop_sign, phase_sign) + noise - dac_level(dac_word));
    end else if (due[slot]) begin
      evolve(1, plate_emf(start, 1, chop_sign, phase_sign) + noise - dac_level(dac_word));
      dac_word = due_word[slot];
      evolve(2, plate_emf(start + split, 2, chop_sign, phase_sign) + noise - dac_level(dac_word));
    end else
      evolve(0, plate_emf(start, 0, chop_sign, phase_sign) + noise - dac_level(dac_word));
    due[slot] = 1'b0;

    quantizer = sum_v1 * (v_c1 - v_ground) + sum_v2 * v2 + direct_zero + direct_step * ones(THERM);
  endtask

  task automatic edge_reached;
    realtime elapsed;
    elapsed = $realtime - last_edge;
    if (elapsed < 0.999 * half_period * 1e9 || elapsed > 1.001 * half_period * 1e9)
      $fatal(1, "modulator_model: clock edge %0.3f ns after the last, the model steps %0.3f ns",
             elapsed, half_period * 1e9);
    last_edge = $realtime;
    edge_index++;
    advance();
  endtask

  task automatic write_trace(input bit rising);
    if (trace_file != 0)
      $fwrite(trace_file, "%0d %0d %0d %0d %b %b %.17e %.17e %.17e %.17e %.17e %b\n", edge_index, rising,
              chop_sign, phase_sign, start_word, dac_word, noise, v_c1 - v_ground, v2, v_ground, quantizer,
              rising ? decision : THERM);
  endtask

  always @(PH or CHOP) begin
    if (switched != $realtime) begin
      phase_before = phase_held;
      chop_before  = chop_held;
      switched     = $realtime;
    end
    phase_held = PH;
    chop_held  = CHOP;
  end

  // comparators at the rising edge, DAC loop_delay later
  always @(posedge CLK)
    if (ready && $realtime > 0.0) begin
      edge_reached();
      for (int j = 1; j <= 7; j++)
        decision[j - 1] = quantizer > threshold[j];
      due_word[int'((edge_index + delay_edges) % 4)] = decision;
      due[int'((edge_index + delay_edges) % 4)] = 1'b1;
      write_trace(1);
    end

  // retime flip-flops at the falling edge
  always @(negedge CLK)
    if (ready && $realtime > 0.0) begin
      edge_reached();
      THERM = decision;
      write_trace(0);
    end

  initial begin
    string trace_path;
    read_parameters();
    take_parameters();
    prepare_transitions();
    random_state = mix(64'(longint'(setting[29])) ^ 64'h5DEECE66D);
    for (int slot = 0; slot < 4; slot++)
      due[slot] = 1'b0;
    // start in the middle of the DAC range
    decision = 7'b0001111;
    dac_word = decision;
    THERM = decision;
    if ($value$plusargs("model_trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0)
        $fatal(1, "modulator_model: cannot write %s", trace_path);
    end
    ready = 1'b1;
  end

endmodule
