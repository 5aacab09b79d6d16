module decimator #(
  parameter int V_U_UV        = 8878,
  parameter int LOOP_GAIN_PPM = 1002107
) (
  input  logic               CLK,
  input  logic               RST_N,
  input  logic signed [10:0] PRODUCT,
  input  logic               LAST,
  input  logic               RESTART,
  output logic signed [15:0] CODE,
  output logic               VALID,
  output logic               OVR
);

  // CODE = sinc3 sum * V_U_UV / (15000 uV * 4 * 20706 * 2^6 * LOOP_GAIN_PPM / 10^6), as
  // MULTIPLIER / 2^SHIFT with MULTIPLIER between 2^16 and 2^17
  localparam longint NUMERATOR = longint'(V_U_UV) * 64'd1000000;
  localparam longint DIVISOR   = 64'd15000 * 64'd82824 * 64'd64 * longint'(LOOP_GAIN_PPM);

  // numerator * 2^shift / divisor by long division, so that no step passes 64 bits
  function automatic longint quotient(input longint numerator, input longint divisor, input int shift,
                                      input bit rounded);
    longint remainder;
    quotient  = numerator / divisor;
    remainder = numerator % divisor;
    for (int s = 0; s < shift; s++) begin
      quotient  = quotient << 1;
      remainder = remainder << 1;
      if (remainder >= divisor) begin
        quotient  = quotient + 1;
        remainder = remainder - divisor;
      end
    end
    if (rounded && remainder << 1 >= divisor)
      quotient = quotient + 1;
  endfunction

  function automatic int scale_shift(input longint numerator, input longint divisor);
    scale_shift = 62;
    for (int s = 62; s >= 0; s--)
      if (quotient(numerator, divisor, s, 1'b0) >= 64'd65536)
        scale_shift = s;
  endfunction

  localparam int     SHIFT      = scale_shift(NUMERATOR, DIVISOR);
  localparam longint MULTIPLIER = quotient(NUMERATOR, DIVISOR, SHIFT, 1'b1);

  // the constant as a signed operand just wide enough for it, and the product as wide as both
  localparam int FACTOR_WIDTH  = $clog2(MULTIPLIER + 1) + 1;
  localparam int PRODUCT_WIDTH = 42 + FACTOR_WIDTH;
  localparam logic signed [FACTOR_WIDTH-1:0]  FACTOR   = FACTOR_WIDTH'(MULTIPLIER);
  localparam logic signed [PRODUCT_WIDTH-1:0] ROUNDING = PRODUCT_WIDTH'(64'sd1 <<< (SHIFT - 1));

  logic signed [41:0] integrator1, integrator2, integrator3;
  logic signed [41:0] comb1, comb2, comb3;
  logic signed [41:0] sum1, sum2, sum3, difference1, difference2, difference3;
  logic signed [41:0] filtered;
  logic               strobe, strobe_valid;
  logic [1:0]         holdoff;
  logic signed [PRODUCT_WIDTH-1:0] product, scaled;

  assign sum1 = integrator1 + PRODUCT;
  assign sum2 = integrator2 + sum1;
  assign sum3 = integrator3 + sum2;
  assign difference1 = sum3 - comb1;
  assign difference2 = difference1 - comb2;
  assign difference3 = difference2 - comb3;

  // integrators at the clock rate, combs once a spin
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      integrator1  <= '0;
      integrator2  <= '0;
      integrator3  <= '0;
      comb1        <= '0;
      comb2        <= '0;
      comb3        <= '0;
      filtered     <= '0;
      strobe       <= 1'b0;
      strobe_valid <= 1'b0;
      holdoff      <= 2'd3;
    end else begin
      integrator1 <= sum1;
      integrator2 <= sum2;
      integrator3 <= sum3;
      strobe      <= LAST;
      if (LAST) begin
        comb1        <= sum3;
        comb2        <= difference1;
        comb3        <= difference2;
        filtered     <= difference3;
        strobe_valid <= holdoff == 2'd0;
        if (holdoff != 2'd0)
          holdoff <= holdoff - 2'd1;
      end
      if (RESTART)
        holdoff <= 2'd3;
    end

  // output scale and saturation
  assign product = filtered * FACTOR;
  assign scaled  = (product + ROUNDING) >>> SHIFT;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      CODE  <= '0;
      VALID <= 1'b0;
      OVR   <= 1'b0;
    end else begin
      VALID <= strobe && strobe_valid;
      if (strobe && strobe_valid) begin
        if (scaled > 32767) begin
          CODE <= 16'sd32767;
          OVR  <= 1'b1;
        end else if (scaled < -32767) begin
          CODE <= -16'sd32767;
          OVR  <= 1'b1;
        end else begin
          CODE <= 16'(scaled);
          OVR  <= 1'b0;
        end
      end
    end

endmodule
