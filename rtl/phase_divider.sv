module phase_divider (
  input  logic       CLK,
  input  logic       RST_N,
  output logic [9:0] COUNT,
  output logic [3:0] PH,
  output logic       CHOP
);

  // reset to a lead-in of 32 clocks at the end of phase 3, so the first spin starts soon
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) COUNT <= 10'd992;
    else        COUNT <= COUNT + 10'd1;

  // switch controls move half a period after the count
  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) begin
      PH   <= 4'b1000;
      CHOP <= 1'b0;
    end else begin
      PH   <= 4'b0001 << COUNT[9:8];
      CHOP <= ~COUNT[8];
    end

endmodule
