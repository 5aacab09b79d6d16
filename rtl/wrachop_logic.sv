// the output scale, V_U_UV and LOOP_GAIN_PPM, is written by wrachop/output_scale.py (make output-scale)
module wrachop_logic #(
  parameter int V_U_UV        = 8878,
  parameter int LOOP_GAIN_PPM = 1002107
) (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic [6:0]  THERM,
  input  logic        DEMOD_SQUARE,
  output logic [3:0]  PH,
  output logic        CHOP,
  output logic [15:0] CODE,
  output logic        VALID,
  output logic        OVR
);

  logic [9:0]         count;
  logic signed [10:0] product;
  logic               last, restart;

  phase_divider phase_divider (
    .CLK   (CLK),
    .RST_N (RST_N),
    .COUNT (count),
    .PH    (PH),
    .CHOP  (CHOP)
  );

  demodulator demodulator (
    .CLK          (CLK),
    .RST_N        (RST_N),
    .COUNT        (count),
    .THERM        (THERM),
    .DEMOD_SQUARE (DEMOD_SQUARE),
    .PRODUCT      (product),
    .LAST         (last),
    .RESTART      (restart)
  );

  decimator #(.V_U_UV(V_U_UV), .LOOP_GAIN_PPM(LOOP_GAIN_PPM)) decimator (
    .CLK     (CLK),
    .RST_N   (RST_N),
    .PRODUCT (product),
    .LAST    (last),
    .RESTART (restart),
    .CODE    (CODE),
    .VALID   (VALID),
    .OVR     (OVR)
  );

endmodule
