// ============================================================================
// cdsadc_seq_power_tb.sv   one full-scale conversion for switching activity
// ============================================================================

`timescale 1ns/1ps

module cdsadc_seq_power_tb;

  localparam real PERIOD = 6.25;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       cmp_out;
  logic [3:0] en;
  logic       in_sel, int_rst, ref_sel, cmp_en;
  logic [9:0] code;
  logic       valid, ovr, zerr;
  real        iin_na, vout_lsb;
  real        reset_lsb = -26.3;
  real        vtc_lsb   = -78.0;
  string      vcd_file;

  cdsadc_seq dut (
    .CLK (clk), .RST_N (rst_n), .START (start), .CMP_OUT (cmp_out),
    .EN (en), .IN_SEL (in_sel), .INT_RST (int_rst), .REF_SEL (ref_sel),
    .CMP_EN (cmp_en), .CODE (code), .VALID (valid), .OVR (ovr), .ZERR (zerr)
  );

  cdsadc_frontend_model frontend (
    .CLK (clk), .EN (en), .IN_SEL (in_sel), .INT_RST (int_rst),
    .REF_SEL (ref_sel), .CMP_EN (cmp_en), .IIN_NA (iin_na),
    .RESET_LSB (reset_lsb), .VTC_LSB (vtc_lsb), .CMP_OUT (cmp_out),
    .VOUT_LSB (vout_lsb)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // The dump covers exactly one conversion, from START to the end of VALID
  initial begin
    if (!$value$plusargs("iin_na=%f", iin_na)) iin_na = 5000.0;
    if (!$value$plusargs("vcd=%s", vcd_file))  vcd_file = "activity.vcd";

    rst_n = 1'b0;
    #(PERIOD * 4 + PERIOD / 4.0);
    rst_n = 1'b1;
    #(PERIOD * 16);

    $dumpfile(vcd_file);
    $dumpvars(0, dut);
    start = 1'b1;

    fork
      begin
        @(posedge valid);
        @(negedge valid);
        $display("power_tb code=%0d ovr=%0d zerr=%0d time_ns=%0.3f",
                 code, ovr, zerr, $realtime);
      end
      begin
        #(PERIOD * 8 * 400);
        $display("power_tb timeout");
      end
    join_any
    $dumpflush;
    $finish;
  end

endmodule
