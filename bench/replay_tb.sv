`timescale 1ns / 1ps

module replay_tb #(
  parameter int V_U_UV        = 8878,
  parameter int LOOP_GAIN_PPM = 1002107
);

  localparam real HALF_PERIOD = 48.828125;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic [6:0]  THERM = 7'd0;
  logic        DEMOD_SQUARE = 1'b0;
  logic [3:0]  PH;
  logic        CHOP;
  logic [15:0] CODE;
  logic        VALID, OVR;

  wrachop_logic #(.V_U_UV(V_U_UV), .LOOP_GAIN_PPM(LOOP_GAIN_PPM)) dut (.*);

  always #(HALF_PERIOD) CLK = ~CLK;

  integer     stimulus_file, trace_file, status, cycle, word_cycle, errors;
  logic [9:0] word_count;
  logic [6:0] word;
  logic       square;
  logic       armed = 1'b0;
  string      stimulus_name, trace_name;

  // every output must be known from reset onwards
  // Icarus 13 takes if ($isunknown({...})) on a known concatenation, so the reduction is used
  always @(CLK)
    if (armed && (^{PH, CHOP, CODE, VALID, OVR}) === 1'bx) begin
      $display("error: unknown output at %t: PH %b CHOP %b CODE %h VALID %b OVR %b",
               $realtime, PH, CHOP, CODE, VALID, OVR);
      errors = errors + 1;
    end

  // switch controls may move only on a falling edge
  always @(PH or CHOP)
    if (armed && RST_N === 1'b1 && CLK !== 1'b0) begin
      $display("error: PH or CHOP moved with CLK high at %t", $realtime);
      errors = errors + 1;
    end

  // half a period after the count, the switches show its phase
  always @(negedge CLK)
    if (armed && RST_N === 1'b1) begin
      #1;
      if (PH !== 4'b0001 << dut.count[9:8] || CHOP !== ~dut.count[8]) begin
        $display("error: PH %b CHOP %b against count %0d at %t", PH, CHOP, dut.count, $realtime);
        errors = errors + 1;
      end
    end

  always @(posedge CLK)
    if (armed && RST_N === 1'b1) begin
      if (VALID === 1'b1)
        $display("valid %0d %0d %0d", cycle - 1, $signed(CODE), OVR);
      word_count = dut.count;
      word_cycle = cycle;
      cycle = cycle + 1;
      $fstrobe(trace_file, "%0d %0d %b %0d", word_cycle, word_count,
               dut.demodulator.therm_sample, dut.demodulator.weight);
    end

  initial begin
    $timeformat(-9, 3, " ns", 0);
    errors = 0;
    cycle = 0;
    if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("trace=%s", trace_name)) begin
      $display("error: +stimulus= and +trace= are required");
      $finish;
    end
    stimulus_file = $fopen(stimulus_name, "r");
    trace_file = $fopen(trace_name, "w");
    if (stimulus_file == 0 || trace_file == 0) begin
      $display("error: cannot open %s or %s", stimulus_name, trace_name);
      $finish;
    end

    // reset for four clocks, released while CLK is low
    #1 RST_N = 1'b0;
    armed = 1'b1;
    repeat (4) @(negedge CLK);
    #10 RST_N = 1'b1;

    // one word per rising edge, launched just after the falling edge before it
    status = $fscanf(stimulus_file, "%b %b\n", word, square);
    while (status == 2) begin
      THERM = word;
      DEMOD_SQUARE = square;
      @(negedge CLK);
      #1;
      status = $fscanf(stimulus_file, "%b %b\n", word, square);
    end
    if (!$feof(stimulus_file)) begin
      $display("error: unreadable stimulus line after %0d words", cycle);
      errors = errors + 1;
    end

    // drain the pipeline
    repeat (6) @(negedge CLK);
    $fclose(trace_file);
    $display("cycles = %0d", cycle);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
