`timescale 1ns / 1ps

module record_tb;

  localparam real HALF_PERIOD = 48.828125;
  localparam int  SPIN = 1024;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic        DEMOD_SQUARE = 1'b0;
  logic [6:0]  THERM;
  logic [3:0]  PH;
  logic        CHOP;
  logic [15:0] CODE;
  logic        VALID, OVR;

  wrachop_logic logic_top (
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

  string  output_path;
  integer output_file;
  int     codes, written, clocks, limit, step_code;
  real    step_emf;
  bit     step_given;

  // every VALID code, then stop at the count asked for
  always @(posedge CLK) begin
    clocks++;
    if (RST_N === 1'b1 && VALID === 1'b1) begin
      if (step_given && written == step_code)
        model.set_input(step_emf, 0.0, 0.0);
      $fwrite(output_file, "%0d %0d\n", $signed(CODE), OVR);
      written++;
      if (written == codes) begin
        $fclose(output_file);
        $display("codes = %0d", written);
        $finish;
      end
    end
    if (clocks > limit)
      $fatal(1, "record_tb: %0d codes after %0d clocks", written, clocks);
  end

  initial begin
    written = 0;
    clocks = 0;
    if (!$value$plusargs("codes=%d", codes) || codes < 1)
      $fatal(1, "record_tb: +codes=N with N >= 1 is required");
    if (!$value$plusargs("output=%s", output_path))
      $fatal(1, "record_tb: +output=FILE is required");
    // +step_code=N +step_emf=V sets a DC emf of V when code N is written
    step_given = $value$plusargs("step_code=%d", step_code) != 0;
    if (step_given && $value$plusargs("step_emf=%g", step_emf) == 0)
      $fatal(1, "record_tb: +step_code needs +step_emf");
    output_file = $fopen(output_path, "w");
    if (output_file == 0)
      $fatal(1, "record_tb: cannot write %s", output_path);
    // the first code comes after the lead-in and three spins
    limit = (codes + 5) * SPIN;

    // reset for four clocks, released while CLK is low
    #1 RST_N = 1'b0;
    repeat (4) @(negedge CLK);
    #10 RST_N = 1'b1;
  end

endmodule
