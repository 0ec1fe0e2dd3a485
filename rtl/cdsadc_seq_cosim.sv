// ============================================================================
// cdsadc_seq_cosim.sv   packed-vector wrapper of the sequencer for d_cosim
// ============================================================================

`timescale 1ns/1ps

// d_cosim maps its first bridge bit to the most significant bit of each
// vector, so both vectors list the signals in the bench's port order.
module cdsadc_seq_cosim (
  input  logic [3:0]  DIN,
  output logic [20:0] DOUT
);

  logic       clk, rst_n, start, cmp_out;
  logic [3:0] en;
  logic       in_sel, int_rst, ref_sel, cmp_en;
  logic [9:0] code;
  logic       valid, ovr, zerr;

  assign {clk, rst_n, start, cmp_out} = DIN;

  assign DOUT = {en[0], en[1], en[2], en[3], in_sel, int_rst, ref_sel, cmp_en,
                 code[0], code[1], code[2], code[3], code[4],
                 code[5], code[6], code[7], code[8], code[9],
                 valid, ovr, zerr};

  cdsadc_seq sequencer (
    .CLK     (clk),
    .RST_N   (rst_n),
    .START   (start),
    .CMP_OUT (cmp_out),
    .EN      (en),
    .IN_SEL  (in_sel),
    .INT_RST (int_rst),
    .REF_SEL (ref_sel),
    .CMP_EN  (cmp_en),
    .CODE    (code),
    .VALID   (valid),
    .OVR     (ovr),
    .ZERR    (zerr)
  );

endmodule
