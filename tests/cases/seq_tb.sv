// ============================================================================
// seq_tb.sv   sequencer testbench printing one trace line a count
// ============================================================================

`timescale 1ns/1ps

module seq_tb;

  localparam real PERIOD = 6.25;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       cmp_out;
  logic [3:0] en;
  logic       in_sel, int_rst, ref_sel, cmp_en;
  logic [9:0] code;
  logic       valid, ovr, zerr;
  real        iin_na, iin_next_na, reset_lsb, vtc_lsb, vout_lsb;
  integer     conversions, abort_count, max_counts, start_count, stop_count;
  logic       restart;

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

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------
  initial begin
    if (!$value$plusargs("iin_na=%f", iin_na))           iin_na = 2500.0;
    if (!$value$plusargs("iin_next_na=%f", iin_next_na)) iin_next_na = iin_na;
    if (!$value$plusargs("reset_lsb=%f", reset_lsb))     reset_lsb = -26.3;
    if (!$value$plusargs("vtc_lsb=%f", vtc_lsb))         vtc_lsb = -78.0;
    if (!$value$plusargs("conversions=%d", conversions)) conversions = 1;
    if (!$value$plusargs("abort_count=%d", abort_count)) abort_count = 0;
    if (!$value$plusargs("max_counts=%d", max_counts))   max_counts = 1000;
    if (!$value$plusargs("start_count=%d", start_count)) start_count = 2;
    restart = $test$plusargs("restart");
  end

  // --------------------------------------------------------------------------
  // Unknown outputs from reset on
  // --------------------------------------------------------------------------
  integer unknown = 0;

  always @(clk) begin
    #0.5;
    // Icarus 13 reports any concatenation as unknown in $isunknown
    if ((^{en, in_sel, int_rst, ref_sel, cmp_en, code, valid, ovr, zerr}) === 1'bx)
      unknown = unknown + 1;
  end

  // --------------------------------------------------------------------------
  // Per-count record, slots counted from reset release
  // --------------------------------------------------------------------------
  // The slot counter leaves reset two falling edges after RST_N rises,
  // through the reset synchroniser
  integer     count = 0;
  integer     slot = -2;
  integer     pulses;
  integer     valids = 0;
  logic [7:0] pulse_slots;
  logic [3:0] units;
  logic [3:0] gate;
  string      order;
  integer     fire_slot;
  logic       in_sel_seen, int_rst_seen, ref_sel_seen, fired;

  task automatic clear_record;
    pulses       = 0;
    pulse_slots  = '0;
    units        = '0;
    order        = "-";
    fire_slot    = -1;
    fired        = 1'b0;
    in_sel_seen  = 1'b0;
    int_rst_seen = 1'b0;
    ref_sel_seen = 1'b0;
  endtask

  initial clear_record();

  always @(posedge clk) if (rst_n) begin
    gate = en;
    if (gate != 0) begin
      pulses = pulses + $countones(gate);
      pulse_slots[slot] = 1'b1;
      units = units | gate;
      if ($countones(gate) == 1) begin
        if (order == "-") order = "";
        order = {order, $sformatf("%0d", $clog2(gate))};
      end
    end
    in_sel_seen  = in_sel_seen | in_sel;
    int_rst_seen = int_rst_seen | int_rst;
    ref_sel_seen = ref_sel_seen | ref_sel;
  end

  always @(negedge clk) if (rst_n) begin
    #(PERIOD / 4.0);
    // The slot counter has moved on at this falling edge already
    if (cmp_en === 1'b1) begin
      fired     = 1'b1;
      fire_slot = (slot + 7) % 8;
    end
  end

  // Boundary at the falling edge of slot 7, printed before the outputs move
  always @(negedge clk) if (rst_n) begin
    if (slot == 7) begin
      $display("count n=%0d int_rst=%0d in_sel=%0d ref_sel=%0d pulses=%0d slots=%b units=%b order=%s fired=%0d fire_slot=%0d cmp_out=%0d valid=%0d code=%0d ovr=%0d zerr=%0d start=%0d v=%0.3f",
               count, int_rst_seen, in_sel_seen, ref_sel_seen, pulses,
               pulse_slots, units, order, fired, fire_slot,
               cmp_out, valid, code, ovr, zerr, start, vout_lsb);
      if (valid) valids = valids + 1;
      clear_record();
      count = count + 1;
      slot  = 0;
    end else begin
      slot = slot + 1;
    end
  end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  // +no_reset leaves RST_N high from the start to prove the unknown check
  initial begin
    rst_n = $test$plusargs("no_reset") ? 1'b1 : 1'b0;
    #(PERIOD * 4 + PERIOD / 4.0);
    rst_n = 1'b1;

    wait (count == start_count);
    #(PERIOD * 3);
    start = 1'b1;

    fork
      begin
        repeat (conversions) @(posedge valid);
      end
      begin
        wait (abort_count > 0 && count == start_count + abort_count);
        #(PERIOD * 2);
      end
      begin
        wait (count == max_counts);
      end
    join_any
    disable fork;
    start = 1'b0;
    stop_count = count + 4;
    wait (count == stop_count);

    // One more conversion after an abort, for the reset that follows it
    if (restart) begin
      #(PERIOD * 3);
      start = 1'b1;
      @(posedge valid);
      start = 1'b0;
      stop_count = count + 4;
      wait (count == stop_count);
    end

    $display("summary counts=%0d valids=%0d unknown=%0d", count, valids, unknown);
    $finish;
  end

  // Later conversions take their own current
  always @(posedge valid) iin_na = iin_next_na;

endmodule
