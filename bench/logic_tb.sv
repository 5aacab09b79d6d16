`timescale 1ns / 1ps

module logic_tb;

  localparam real HALF_PERIOD = 48.828125;
  localparam int  SPIN = 1024;
  localparam int  LEAD = 32;
  localparam int  SPINS = 48;

  // rising edges after reset release; the one that sets the first VALID closes spin 3
  localparam int  FIRST_VALID_CLOCK = LEAD + 3 * SPIN + 3;

  localparam real FULL_SCALE = 15e-3;
  localparam real OVER_RANGE = 36e-3;
  localparam real CODES_PER_VOLT = 16384.0 / FULL_SCALE;
  localparam real SQUARE_GAIN = 81.0 * 1024.0 / 82824.0;

  // The ideal loop has no noise, and its settled codes move by a code from one spin to the next.
  // The decimator divides by the ideal loop's own gain, so settled full-scale codes sit within a few
  // codes of 16384. A code whose spins hold an input step carries the loop's transient as well,
  // 52 codes after the step from +15 to -15 mV, so steps get 0.5% of full scale. Both tolerances
  // stay far below the 5,461 codes between a blended code and its neighbours, so a slip by one
  // spin, a sign or a factor of 2 fails.
  localparam real TOLERANCE = 41.0;
  localparam real STEP_TOLERANCE = 82.0;
  localparam real GAIN_MATCH = 0.002;

  logic        CLK = 1'b0;
  logic        RST_N;
  logic        DEMOD_SQUARE = 1'b0;
  logic [6:0]  THERM;
  logic [3:0]  PH;
  logic        CHOP;
  logic [15:0] CODE;
  logic        VALID, OVR;

  wrachop_logic dut (
    .CLK          (CLK),
    .RST_N        (RST_N),
    .THERM        (THERM),
    .DEMOD_SQUARE (DEMOD_SQUARE),
    .PH           (PH),
    .CHOP         (CHOP),
    .CODE         (CODE),
    .VALID        (VALID),
    .OVR          (OVR)
  );

  modulator_model model (
    .CLK   (CLK),
    .PH    (PH),
    .CHOP  (CHOP),
    .THERM (THERM)
  );

  always #(HALF_PERIOD) CLK = ~CLK;

  // input and mode of each spin, and the code that closed it
  real    emf_of    [0:SPINS];
  bit     square_of [0:SPINS];
  int     code_of   [0:SPINS];
  bit     ovr_of    [0:SPINS];
  bit     seen      [0:SPINS];
  int     clocks, first_clock, stray, checks, failures;
  bit     counting = 1'b0;

  task automatic clear_record;
    for (int spin = 0; spin <= SPINS; spin++) begin
      seen[spin] = 1'b0;
      code_of[spin] = 0;
      ovr_of[spin] = 1'b0;
    end
    clocks = 0;
    first_clock = -1;
    stray = 0;
  endtask

  // every VALID must fall on the grid of spins that the first one sets
  always @(posedge CLK)
    if (counting && RST_N === 1'b1) begin
      #1;
      clocks++;
      if (VALID !== 1'b0) begin
        int offset, spin;
        if (first_clock < 0)
          first_clock = clocks;
        offset = clocks - FIRST_VALID_CLOCK;
        spin = 3 + offset / SPIN;
        if (VALID !== 1'b1 || offset < 0 || offset % SPIN != 0 || spin > SPINS) begin
          $display("stray VALID %b at clock %0d", VALID, clocks);
          stray++;
        end else begin
          seen[spin] = 1'b1;
          code_of[spin] = $signed(CODE);
          ovr_of[spin] = OVR;
          $display("code %0d %0d %0d", spin, $signed(CODE), OVR);
        end
      end
    end

  task automatic judge(input string name, input bit passed, input string detail);
    checks++;
    if (!passed)
      failures++;
    $display("%s %s: %s", passed ? "pass" : "FAIL", name, detail);
  endtask

  // the sinc3 takes 1/6, 2/3 and 1/6 of the three spins that a code spans
  function automatic real ideal_code(input int spin);
    real emf;
    emf = emf_of[spin - 2] / 6.0 + 2.0 * emf_of[spin - 1] / 3.0 + emf_of[spin] / 6.0;
    ideal_code = emf * CODES_PER_VOLT * (square_of[spin] ? SQUARE_GAIN : 1.0);
  endfunction

  task automatic check_code(input string name, input int spin, input real tolerance);
    real   expected;
    bit    over, passed;
    string note;
    expected = ideal_code(spin);
    over = expected > 32767.0 || expected < -32767.0;
    note = over ? ", saturated with OVR" : "";
    if (over)
      passed = seen[spin] && ovr_of[spin] && code_of[spin] == (expected > 0.0 ? 32767 : -32767);
    else
      passed = seen[spin] && !ovr_of[spin] && code_of[spin] - expected <= tolerance
               && expected - code_of[spin] <= tolerance;
    judge(name, passed, $sformatf("spin %0d seen %0d code %0d OVR %0d, expected %0.1f +- %0.1f%s", spin,
                                  seen[spin], code_of[spin], ovr_of[spin], expected, tolerance, note));
  endtask

  task automatic check_holdoff(input string name, input int last_spin);
    judge(name, seen[last_spin] && !seen[last_spin + 1] && !seen[last_spin + 2] && !seen[last_spin + 3]
                && seen[last_spin + 4],
          $sformatf("VALID in spins %0d to %0d: %0d %0d %0d %0d %0d", last_spin, last_spin + 4, seen[last_spin],
                    seen[last_spin + 1], seen[last_spin + 2], seen[last_spin + 3], seen[last_spin + 4]));
  endtask

  task automatic check_first_valid(input string name);
    judge(name, stray == 0 && first_clock == FIRST_VALID_CLOCK,
          $sformatf("first VALID at clock %0d, expected %0d, %0d VALID off the grid", first_clock,
                    FIRST_VALID_CLOCK, stray));
  endtask

  // the input and mode of a spin are set as its count starts
  task automatic start_spin(input int spin, input real emf, input bit square);
    while (clocks < LEAD + (spin - 1) * SPIN)
      @(posedge CLK) #2;
    emf_of[spin] = emf;
    square_of[spin] = square;
    model.set_input(emf, 0.0, 0.0);
  endtask

  task automatic run_spins(input int first, input int last, input real emf, input bit square);
    for (int spin = first; spin <= last; spin++)
      start_spin(spin, emf, square);
  endtask

  // a mode request half way through spin, so it takes effect from the next spin
  task automatic request_mode(input int spin, input bit square);
    while (clocks < LEAD + (spin - 1) * SPIN + SPIN / 2)
      @(posedge CLK) #2;
    @(negedge CLK) #2 DEMOD_SQUARE = square;
  endtask

  task automatic reset(input int length);
    @(negedge CLK) #2 RST_N = 1'b0;
    repeat (length) @(negedge CLK);
    #10 RST_N = 1'b1;
  endtask

  real sine_gain, square_gain;

  initial begin
    checks = 0;
    failures = 0;
    clear_record();
    for (int spin = 0; spin <= SPINS; spin++) begin
      emf_of[spin] = FULL_SCALE;
      square_of[spin] = 1'b0;
    end
    model.set_input(FULL_SCALE, 0.0, 0.0);

    // reset from time 0, at full scale
    #0 RST_N = 1'b0;
    counting = 1'b1;
    repeat (4) @(negedge CLK);
    #10 RST_N = 1'b1;
    run_spins(1, 4, FULL_SCALE, 1'b0);

    // full scale of either sign
    run_spins(5, 8, -FULL_SCALE, 1'b0);

    // over-range of either sign, and back
    run_spins(9, 12, OVER_RANGE, 1'b0);
    run_spins(13, 16, FULL_SCALE, 1'b0);
    run_spins(17, 20, -OVER_RANGE, 1'b0);
    run_spins(21, 24, -FULL_SCALE, 1'b0);

    // square mode from spin 28, sine again from spin 37
    run_spins(25, 27, FULL_SCALE, 1'b0);
    request_mode(27, 1'b1);
    run_spins(28, 32, FULL_SCALE, 1'b1);
    run_spins(33, 36, -FULL_SCALE, 1'b1);
    request_mode(36, 1'b0);
    run_spins(37, 40, -FULL_SCALE, 1'b0);
    start_spin(41, FULL_SCALE, 1'b0);
    while (clocks < LEAD + 40 * SPIN + 8)
      @(posedge CLK) #2;

    check_first_valid("first_valid_after_reset");
    check_code("full_scale_positive", 3, TOLERANCE);
    check_code("full_scale_positive_next", 4, TOLERANCE);
    check_code("step_down_sixth", 5, STEP_TOLERANCE);
    check_code("step_down_five_sixths", 6, STEP_TOLERANCE);
    check_code("full_scale_negative", 7, TOLERANCE);
    check_code("full_scale_negative_next", 8, TOLERANCE);
    check_code("over_range_positive", 11, TOLERANCE);
    check_code("over_range_positive_next", 12, TOLERANCE);
    check_code("over_range_positive_leaving", 13, STEP_TOLERANCE);
    check_code("over_range_positive_cleared", 14, STEP_TOLERANCE);
    check_code("over_range_positive_after", 15, TOLERANCE);
    check_code("over_range_negative", 19, TOLERANCE);
    check_code("over_range_negative_next", 20, TOLERANCE);
    check_code("over_range_negative_leaving", 21, STEP_TOLERANCE);
    check_code("over_range_negative_cleared", 22, STEP_TOLERANCE);
    check_code("over_range_negative_after", 23, TOLERANCE);
    check_code("sine_before_mode_change", 27, TOLERANCE);
    check_holdoff("square_mode_holdoff", 27);
    check_code("square_positive", 31, TOLERANCE);
    check_code("square_positive_next", 32, TOLERANCE);
    check_code("square_negative", 35, TOLERANCE);
    check_code("square_negative_next", 36, TOLERANCE);
    check_holdoff("sine_mode_holdoff", 36);
    check_code("sine_after_mode_change", 40, TOLERANCE);

    sine_gain = (code_of[27] - code_of[23]) / 2.0;
    square_gain = (code_of[31] - code_of[35]) / 2.0;
    judge("mode_gain_match", sine_gain > 0.0 && square_gain / sine_gain - 1.0 < GAIN_MATCH
                             && 1.0 - square_gain / sine_gain < GAIN_MATCH,
          $sformatf("square over sine %0.5f, within %0.4f of 1", square_gain / sine_gain, GAIN_MATCH));

    // reset half way through a spin, then the first code after three whole spins
    while (clocks < LEAD + 40 * SPIN + 500)
      @(posedge CLK) #2;
    counting = 1'b0;
    reset(4);
    clear_record();
    counting = 1'b1;
    for (int spin = 0; spin <= SPINS; spin++) begin
      emf_of[spin] = FULL_SCALE;
      square_of[spin] = 1'b0;
    end
    run_spins(1, 4, FULL_SCALE, 1'b0);
    while (clocks < LEAD + 4 * SPIN + 8)
      @(posedge CLK) #2;

    check_first_valid("first_valid_after_mid_spin_reset");
    check_code("full_scale_after_reset", 3, TOLERANCE);
    check_code("full_scale_after_reset_next", 4, TOLERANCE);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
