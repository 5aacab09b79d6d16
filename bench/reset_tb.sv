`timescale 1ns / 1ps

module reset_tb;

  localparam real HALF_PERIOD = 48.828125;
  localparam int  RESET_CLOCKS = 8;
  localparam int  SPINS = 9;

  logic        CLK = 1'b0;
  logic        RST_N;
  logic [6:0]  THERM = 7'b0001111;
  logic        DEMOD_SQUARE = 1'b0;
  logic [3:0]  PH;
  logic        CHOP;
  logic [15:0] CODE;
  logic        VALID, OVR;
  logic [23:0] outputs;

  wrachop_logic dut (.*);

  assign outputs = {PH, CHOP, CODE, VALID, OVR};

  always #(HALF_PERIOD) CLK = ~CLK;

  integer     edges = 0;
  integer     unknown = 0;
  integer     strobes = 0;
  logic       armed = 1'b0;
  logic [7:0] lfsr = 8'hA5;

  // outputs one nanosecond after every clock edge, once reset is asserted
  always @(CLK)
    if (armed) begin
      #1;
      edges = edges + 1;
      for (int i = 0; i < $bits(outputs); i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown = unknown + 1;
      if (CLK && VALID === 1'b1)
        strobes = strobes + 1;
    end

  // a known THERM word after every falling edge, from a fixed LFSR
  always @(negedge CLK) begin
    #2;
    lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
    THERM = lfsr[6:0];
  end

  initial begin
    // the delta delay lets every register wait on RST_N before it falls at time 0
    #0 RST_N = 1'b0;
    armed = 1'b1;
    repeat (RESET_CLOCKS) @(negedge CLK);
    #10 RST_N = 1'b1;

    // square mode once codes flow, so the mode change and its refill are covered too
    repeat (4 * 1024 + 512) @(negedge CLK);
    #3 DEMOD_SQUARE = 1'b1;
    repeat ((SPINS - 4) * 1024 - 512) @(negedge CLK);

    $display("edges = %0d", edges);
    $display("valid_strobes = %0d", strobes);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
