// ============================================================================
// cdsadc_logic_tb.sv   self-checking sequencer bench against a reference
// ============================================================================

`timescale 1ns/1ps

module cdsadc_logic_tb;

  // --------------------------------------------------------------------------
  // Timing and algorithm constants
  // --------------------------------------------------------------------------
  localparam real PERIOD            = 6.25;
  localparam real COUNT_NS          = 8 * PERIOD;
  localparam real CMP_EN_RISE_NS    = 4.5 * PERIOD;   // after the count boundary
  localparam real FIRE_NS           = 1.5;            // after the falling edge
  localparam real CAPTURE_NS        = 2.5 * PERIOD;   // after the falling edge of slot 4
  localparam real UNIT_NA           = 2500.0;
  localparam real WINDOW_LSB_PER_NA = 448.0 / UNIT_NA;

  localparam int RESET_SHORT   = 3;
  localparam int RESET_LONG    = 6;
  localparam int ZERO_LIMIT    = 56;
  localparam int INTEGRATE_LEN = 28;
  localparam int COARSE_LIMIT  = 33;
  localparam int GAP_LEN       = 2;
  localparam int FINE_LIMIT    = 96;
  localparam int FINE_ALONE    = 127;
  localparam int CODE_MAX      = 1023;
  localparam int SLOTS         = 8;
  localparam int FIRE_SLOT     = 4;
  localparam int AFTER_FIRE    = SLOTS - 1 - FIRE_SLOT;  // slots of a count after its decision

  localparam real RESET_LEVEL = -26.3;
  localparam real VTC_LEVEL   = -78.0;

  localparam int MAX_CASES      = 400;
  localparam int TIMEOUT_COUNTS = 300;

  // Case endings
  localparam int CONTINUE   = 0;
  localparam int STOP       = 1;
  localparam int DROP_START = 2;
  localparam int PULL_RESET = 3;

  // Phases of the documented sequence
  localparam int RESET     = 1;
  localparam int ZERO      = 2;
  localparam int INTEGRATE = 3;
  localparam int COARSE    = 4;
  localparam int GAP       = 5;
  localparam int FINE      = 6;
  localparam int DONE      = 7;

  // --------------------------------------------------------------------------
  // Sequencer and core model
  // --------------------------------------------------------------------------
  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       cmp_out;
  logic [3:0] en;
  logic       in_sel, int_rst, ref_sel, cmp_en;
  logic [9:0] code;
  logic       valid, ovr, zerr;
  real        iin_na    = 0.0;
  real        reset_lsb = RESET_LEVEL;
  real        vtc_lsb   = VTC_LEVEL;
  real        vout_lsb;

  cdsadc_seq dut (
    .CLK (clk), .RST_N (rst_n), .START (start), .CMP_OUT (cmp_out),
    .EN (en), .IN_SEL (in_sel), .INT_RST (int_rst), .REF_SEL (ref_sel),
    .CMP_EN (cmp_en), .CODE (code), .VALID (valid), .OVR (ovr), .ZERR (zerr)
  );

  cdsadc_frontend_model #(.FIRE_DELAY (FIRE_NS)) frontend (
    .CLK (clk), .EN (en), .IN_SEL (in_sel), .INT_RST (int_rst),
    .REF_SEL (ref_sel), .CMP_EN (cmp_en), .IIN_NA (iin_na),
    .RESET_LSB (reset_lsb), .VTC_LSB (vtc_lsb), .CMP_OUT (cmp_out),
    .VOUT_LSB (vout_lsb)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // --------------------------------------------------------------------------
  // Failures and unknown outputs
  // --------------------------------------------------------------------------
  integer failures  = 0;
  integer checked   = 0;
  integer edge_seen = 0;
  integer edge_late = 0;

  task fail(input string name, input string what);
    failures = failures + 1;
    $display("FAIL %s: %s (t=%0.3f ns)", name, what, $realtime);
  endtask

  wire [20:0] outputs = {en, in_sel, int_rst, ref_sel, cmp_en, code, valid, ovr, zerr};
  logic [20:0] unknown_bits = '0;
  logic        watching = 1'b0;
  integer      bit_index;

  function automatic string output_name(input integer index);
    if (index >= 17)     output_name = $sformatf("EN[%0d]", index - 17);
    else if (index >= 3 && index <= 12)
                         output_name = $sformatf("CODE[%0d]", index - 3);
    else case (index)
      16:      output_name = "IN_SEL";
      15:      output_name = "INT_RST";
      14:      output_name = "REF_SEL";
      13:      output_name = "CMP_EN";
      2:       output_name = "VALID";
      1:       output_name = "OVR";
      default: output_name = "ZERR";
    endcase
  endfunction

  // Each output bit seen as X or Z after reset counts once
  always @(outputs or clk) if (watching) begin
    #0.2;
    for (bit_index = 0; bit_index < 21; bit_index = bit_index + 1)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1
          && !unknown_bits[bit_index]) begin
        unknown_bits[bit_index] = 1'b1;
        $display("UNKNOWN output %s is %b (t=%0.3f ns)",
                 output_name(bit_index), outputs[bit_index], $realtime);
      end
  end

  // --------------------------------------------------------------------------
  // Conversion start and VALID
  // --------------------------------------------------------------------------
  // The first CMP_EN of a conversion rises in its first RESET count, so the
  // length to VALID is counted from it.
  logic   armed = 1'b0;
  real    start_time;
  integer starts = 0;
  real    valid_time;
  integer valids = 0;

  always @(posedge cmp_en) if (armed) begin
    armed      = 1'b0;
    start_time = $realtime;
    starts     = starts + 1;
  end

  always @(posedge valid) begin
    valid_time = $realtime;
    valids     = valids + 1;
  end

  // --------------------------------------------------------------------------
  // Reference
  // --------------------------------------------------------------------------
  // The reference steps the documented sequence count by count with the
  // charge of each slot, and the comparator's output latch with its delay.
  // A decision is read in its own count when it arrives before the capture
  // edge, else one count later. ref_edge_seen picks the reading of a
  // decision that arrives exactly at the capture edge.
  real    ref_v;
  logic   ref_held;
  logic   ref_edge_seen;
  real    ref_decide, ref_near, ref_band;
  integer ref_code, ref_length, ref_zero, ref_coarse, ref_fine, fine_limit;
  logic   ref_ovr, ref_zerr;
  integer ref_phase_start [1:7];
  integer ref_phase_len   [1:7];

  function automatic logic ref_read(input logic fire, input real threshold);
    logic decided;
    real  overdrive, arrival;
    ref_read = ref_held;
    if (fire) begin
      decided   = ref_v > threshold;
      overdrive = ref_v - threshold;
      arrival   = FIRE_NS + ((overdrive < ref_band && overdrive > -ref_band)
                             ? ref_near : ref_decide);
      if (arrival < CAPTURE_NS || (arrival == CAPTURE_NS && ref_edge_seen))
        ref_read = decided;
      ref_held = decided;
    end
  endfunction

  task automatic run_reference(input real iin, input real reset_level,
                               input real vtc, input integer reset_counts,
                               input logic edge_reading);
    integer count, slot, sum;
    real    per_slot;
    logic   reading;

    per_slot      = 2.0 * iin / UNIT_NA;
    ref_edge_seen = edge_reading;
    ref_zerr      = 1'b0;
    ref_ovr       = 1'b0;
    ref_zero      = 0;
    ref_coarse    = 0;
    ref_fine      = 0;

    // The latch state before RESET never reaches a reading that counts,
    // because every RESET count decides on the same level.
    ref_held = 1'b0;

    // RESET
    ref_v = reset_level;
    for (count = 0; count < reset_counts; count = count + 1)
      reading = ref_read(1'b1, 0.0);
    if (reading) ref_zerr = 1'b1;

    // ZERO
    reading = 1'b0;
    while (!reading && ref_zero < ZERO_LIMIT) begin
      ref_zero = ref_zero + 1;
      ref_v    = ref_v + 1.0;
      reading  = ref_read(1'b1, 0.0);
    end
    if (!reading) ref_zerr = 1'b1;

    // INTEGRATE
    for (count = 1; count <= INTEGRATE_LEN; count = count + 1)
      for (slot = 0; slot < SLOTS; slot = slot + 1) begin
        ref_v = ref_v - per_slot;
        if (slot == FIRE_SLOT) reading = ref_read(count == INTEGRATE_LEN, vtc);
      end

    // COARSE
    while (!reading && ref_coarse < COARSE_LIMIT) begin
      ref_coarse = ref_coarse + 1;
      for (slot = 0; slot < SLOTS; slot = slot + 1) begin
        ref_v = ref_v + 4.0;
        if (slot == FIRE_SLOT) reading = ref_read(1'b1, vtc);
      end
      if (!reading && ref_coarse == COARSE_LIMIT) ref_ovr = 1'b1;
    end

    // GAP
    for (count = 1; count <= GAP_LEN; count = count + 1)
      reading = ref_read(count == GAP_LEN, 0.0);

    // FINE
    fine_limit = ref_coarse == 0 ? FINE_ALONE : FINE_LIMIT;
    while (!reading && ref_fine < fine_limit) begin
      ref_fine = ref_fine + 1;
      ref_v    = ref_v + 1.0;
      reading  = ref_read(1'b1, 0.0);
      if (!reading && ref_fine == fine_limit) ref_ovr = 1'b1;
    end

    // DONE
    sum = 32 * ref_coarse + ref_fine;
    if (sum > CODE_MAX) begin
      ref_code = CODE_MAX;
      ref_ovr  = 1'b1;
    end else begin
      ref_code = sum;
    end

    ref_phase_len[RESET]     = reset_counts;
    ref_phase_len[ZERO]      = ref_zero;
    ref_phase_len[INTEGRATE] = INTEGRATE_LEN;
    ref_phase_len[COARSE]    = ref_coarse;
    ref_phase_len[GAP]       = GAP_LEN;
    ref_phase_len[FINE]      = ref_fine;
    ref_phase_len[DONE]      = 1;
    ref_phase_start[RESET]   = 0;
    for (count = ZERO; count <= DONE; count = count + 1)
      ref_phase_start[count] = ref_phase_start[count - 1] + ref_phase_len[count - 1];
    ref_length = ref_phase_start[DONE] + 1;
  endtask

  // --------------------------------------------------------------------------
  // Case list
  // --------------------------------------------------------------------------
  string  case_name   [0:MAX_CASES - 1];
  real    case_charge [0:MAX_CASES - 1];
  real    case_reset  [0:MAX_CASES - 1];
  real    case_vtc    [0:MAX_CASES - 1];
  real    case_decide [0:MAX_CASES - 1];
  real    case_near   [0:MAX_CASES - 1];
  real    case_band   [0:MAX_CASES - 1];
  integer case_ending [0:MAX_CASES - 1];
  integer case_phase  [0:MAX_CASES - 1];
  integer case_count = 0;

  // Settings that add_case copies into the next case
  real set_reset  = RESET_LEVEL;
  real set_vtc    = VTC_LEVEL;
  real set_decide = 0.0;
  real set_near   = 0.0;
  real set_band   = 0.0;

  task defaults;
    set_reset  = RESET_LEVEL;
    set_vtc    = VTC_LEVEL;
    set_decide = 0.0;
    set_near   = 0.0;
    set_band   = 0.0;
  endtask

  task add_case(input string name, input real charge, input integer ending,
                input integer phase);
    if (case_count == MAX_CASES) $fatal(1, "case list full at %s", name);
    case_name[case_count]   = name;
    case_charge[case_count] = charge;
    case_reset[case_count]  = set_reset;
    case_vtc[case_count]    = set_vtc;
    case_decide[case_count] = set_decide;
    case_near[case_count]   = set_near;
    case_band[case_count]   = set_band;
    case_ending[case_count] = ending;
    case_phase[case_count]  = phase;
    case_count = case_count + 1;
  endtask

  real    delays [0:3];
  real    levels [0:2];
  real    landing;
  real    charge;
  integer step;
  string  phase_names [1:7];

  task build_cases;
    delays[0] = 0.0;  delays[1] = 2.5;  delays[2] = 5.0;  delays[3] = 7.8;
    levels[0] = RESET_LEVEL;  levels[1] = -12.55;  levels[2] = -41.8;
    phase_names[RESET] = "reset";  phase_names[ZERO] = "zero";
    phase_names[INTEGRATE] = "integrate";  phase_names[COARSE] = "coarse";
    phase_names[GAP] = "gap";  phase_names[FINE] = "fine";  phase_names[DONE] = "done";

    // Output left above V_TF by ZERO from the default reset level
    landing = RESET_LEVEL + $ceil(-RESET_LEVEL);

    // Range, with decision delays up to just before the capture edge
    defaults();
    add_case("zero_input", 0.0, CONTINUE, 0);
    add_case("sub_lsb", 0.35, CONTINUE, 0);
    for (step = 0; step < 37; step = step + 1) begin
      set_decide = delays[step % 4];
      set_reset  = levels[step % 3];
      add_case($sformatf("range_%0d", step), 0.5 + 27.71 * step, CONTINUE, 0);
    end
    defaults();
    add_case("full_scale_5ua", 5000.0 * WINDOW_LSB_PER_NA, CONTINUE, 0);
    add_case("code_1023", 1023.4, CONTINUE, 0);
    add_case("zero_input_after_full_scale", 0.0, STOP, 0);

    // Code steps at each multiple of 32
    for (step = 1; step <= 32; step = step + 1) begin
      set_decide = delays[step % 4];
      add_case($sformatf("code_below_%0d", 32 * step), 32 * step - 0.4, CONTINUE, 0);
      add_case($sformatf("code_above_%0d", 32 * step), 32 * step + 0.4,
               step == 32 ? STOP : CONTINUE, 0);
    end

    // COARSE count steps, from no coarse count to the limit of 33
    defaults();
    charge = (landing - VTC_LEVEL) * (INTEGRATE_LEN * SLOTS) / (INTEGRATE_LEN * SLOTS - AFTER_FIRE);
    add_case("coarse_0_below", charge - 0.3, CONTINUE, 0);
    add_case("coarse_0_above", charge + 0.3, CONTINUE, 0);
    for (step = 1; step <= COARSE_LIMIT; step = step + 1) begin
      charge = landing - VTC_LEVEL - 4.0 * AFTER_FIRE + 32 * step;
      add_case($sformatf("coarse_%0d_below", step), charge - 0.3, CONTINUE, 0);
      add_case($sformatf("coarse_%0d_above", step), charge + 0.3,
               step == COARSE_LIMIT ? STOP : CONTINUE, 0);
    end

    // Over range
    add_case("over_sum", 1023.9, CONTINUE, 0);
    add_case("over_sum_coarse_33", 1100.0, CONTINUE, 0);
    add_case("over_coarse_limit", 1300.0, CONTINUE, 0);
    add_case("over_coarse_limit_11ua", 11000.0 * WINDOW_LSB_PER_NA, CONTINUE, 0);
    add_case("in_range_after_over", 500.3, STOP, 0);

    // ZERR from a decision that already reads above V_TF at the end of RESET
    set_reset = 5.0;
    add_case("zerr_early", 448.0, CONTINUE, 0);
    set_reset = 0.3;
    add_case("zerr_early_small", 300.0, CONTINUE, 0);
    defaults();
    add_case("in_range_after_zerr", 300.0, STOP, 0);

    // ZERO limit of 56
    set_reset = -60.0;
    add_case("zero_limit", 448.0, CONTINUE, 0);
    set_reset = -56.5;
    add_case("zero_limit_just", 448.0, CONTINUE, 0);
    set_reset = -55.5;
    add_case("zero_decides_at_56", 448.0, CONTINUE, 0);
    defaults();
    add_case("in_range_after_zero_limit", 700.0, STOP, 0);

    // FINE limit of 96, with V_TC moved down
    set_vtc = -110.0;
    add_case("fine_decides_at_96", landing + 95.5 + 32 * 5, CONTINUE, 0);
    add_case("fine_limit_just", landing + 96.5 + 32 * 5, CONTINUE, 0);
    set_vtc = -140.0;
    add_case("fine_limit", 448.0, CONTINUE, 0);
    defaults();
    add_case("in_range_after_fine_limit", 200.0, STOP, 0);

    // FINE limit of 127 when COARSE is skipped, V_TC far down
    set_vtc = -135.0;
    add_case("fine_alone_110", landing + 109.5, CONTINUE, 0);
    add_case("fine_alone_decides_at_127", landing + 126.5, CONTINUE, 0);
    add_case("fine_alone_limit_just", landing + 127.5, CONTINUE, 0);
    // Either side of the skip boundary at k = 1.24 with S = 94
    set_vtc = -116.6;
    add_case("fine_alone_118", landing + 117.8, CONTINUE, 0);
    add_case("one_coarse_above_skip_119", landing + 118.6, CONTINUE, 0);
    defaults();
    add_case("in_range_after_fine_alone_limit", 300.0, STOP, 0);

    // COARSE landing above V_TF, so GAP ends the conversion with no FINE count
    set_vtc = -4.0;
    add_case("gap_to_done_100", 100.0, CONTINUE, 0);
    add_case("gap_to_done_500", 500.0, CONTINUE, 0);
    add_case("gap_to_done_1000", 1000.0, STOP, 0);

    // Every CMP_OUT change exactly at the capture edge
    defaults();
    set_decide = CAPTURE_NS - FIRE_NS;
    add_case("all_at_capture_edge_448", 448.0, CONTINUE, 0);
    add_case("all_at_capture_edge_50", 50.0, STOP, 0);

    // One decision near balance lands at the capture edge or after it, and
    // every other decision of the case stays clear of the band
    for (step = 0; step < 2; step = step + 1) begin
      defaults();
      set_band = 0.05;
      set_near = step == 0 ? CAPTURE_NS - FIRE_NS : 9.0;
      set_reset = 0.02;
      add_case($sformatf("near_reset_zerr_%s", step == 0 ? "edge" : "late"), 300.5, CONTINUE, 0);
      set_reset = -0.02;
      add_case($sformatf("near_reset_clear_%s", step == 0 ? "edge" : "late"), 300.0, CONTINUE, 0);
      set_reset = -26.98;
      add_case($sformatf("near_zero_end_%s", step == 0 ? "edge" : "late"), 300.5, CONTINUE, 0);
      set_reset = RESET_LEVEL;
      add_case($sformatf("near_integrate_end_%s", step == 0 ? "edge" : "late"),
               (landing - VTC_LEVEL + 0.02) * (INTEGRATE_LEN * SLOTS)
               / (INTEGRATE_LEN * SLOTS - AFTER_FIRE), CONTINUE, 0);
      set_vtc = -78.5;
      add_case($sformatf("near_coarse_end_%s", step == 0 ? "edge" : "late"),
               landing + 4.0 * (FIRE_SLOT + 1) + 78.5 - 0.02 + 32 * 9, CONTINUE, 0);
      set_vtc = -9.0;
      add_case($sformatf("near_gap_end_%s", step == 0 ? "edge" : "late"),
               landing + 4.0 * (FIRE_SLOT + 1) + 4.0 * AFTER_FIRE + 0.02 + 32 * 4, CONTINUE, 0);
      set_vtc = VTC_LEVEL;
      add_case($sformatf("near_fine_end_%s", step == 0 ? "edge" : "late"),
               landing - 0.02 + 300.0, step == 1 ? STOP : CONTINUE, 0);
    end

    // START dropped in each phase, then a conversion with the long reset
    defaults();
    for (step = RESET; step <= FINE; step = step + 1) begin
      add_case($sformatf("start_dropped_in_%s", phase_names[step]), 448.0, DROP_START, step);
      add_case($sformatf("after_start_dropped_in_%s", phase_names[step]),
               150.0 + 97.3 * step, STOP, 0);
    end

    // RST_N asserted in each phase, then a conversion from the short reset
    for (step = RESET; step <= DONE; step = step + 1) begin
      add_case($sformatf("rst_n_in_%s", phase_names[step]), 448.0, PULL_RESET, step);
      add_case($sformatf("after_rst_n_in_%s", phase_names[step]),
               120.0 + 111.1 * step, step == DONE ? STOP : CONTINUE, 0);
    end
  endtask

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  // Outputs of an idle sequencer, sampled after every clock edge. CODE and
  // the flags keep the last result.
  task check_idle(input string name, input integer counts, input logic [11:0] result);
    integer edges;
    logic   reported;
    integer valids_before;
    reported      = 1'b0;
    valids_before = valids;
    for (edges = 0; edges < 2 * SLOTS * counts; edges = edges + 1) begin
      @(clk);
      #0.5;
      if (!reported && (int_rst !== 1'b1 || in_sel !== 1'b0 || en !== 4'b0
                        || cmp_en !== 1'b0 || {code, ovr, zerr} !== result)) begin
        fail(name, $sformatf("not idle: int_rst %b in_sel %b en %b cmp_en %b code %0d ovr %b zerr %b",
                             int_rst, in_sel, en, cmp_en, code, ovr, zerr));
        reported = 1'b1;
      end
    end
    if (valids != valids_before) fail(name, "VALID while idle");
  endtask

  task check_reset_values(input string name);
    if (en !== 4'b0 || in_sel !== 1'b0 || int_rst !== 1'b1 || ref_sel !== 1'b1
        || cmp_en !== 1'b0 || code !== 10'd0 || valid !== 1'b0 || ovr !== 1'b0
        || zerr !== 1'b0)
      fail(name, $sformatf("outputs in reset: en %b in_sel %b int_rst %b ref_sel %b cmp_en %b code %0d valid %b ovr %b zerr %b",
                           en, in_sel, int_rst, ref_sel, cmp_en, code, valid, ovr, zerr));
  endtask

  // --------------------------------------------------------------------------
  // Case runner
  // --------------------------------------------------------------------------
  logic        long_reset = 1'b0;
  logic [11:0] last_result = '0;
  integer      expect_code [0:1];
  integer      expect_length [0:1];
  logic        expect_ovr [0:1];
  logic        expect_zerr [0:1];
  integer      phase_start [1:7];
  integer      phase_len [1:7];

  task wait_until(input real time_ns);
    if (time_ns > $realtime) #(time_ns - $realtime);
  endtask

  // Waits until the count of first CMP_ENs (for_valid = 0) or of VALIDs
  // (for_valid = 1) passes so_far, its value before the case, or fails after the
  // time-out. The outer fork keeps disable fork off the START drop of a clean
  // stop.
  task wait_for(input string name, input logic for_valid, input integer so_far,
                output logic seen);
    fork
      begin
        fork
          wait ((for_valid ? valids : starts) > so_far);
          #(TIMEOUT_COUNTS * COUNT_NS);
        join_any
        disable fork;
      end
    join
    seen = (for_valid ? valids : starts) > so_far;
    if (!seen) fail(name, for_valid ? "no VALID" : "conversion never started");
  endtask

  // Brings the sequencer back after a case that lost its way
  task recover;
    start = 1'b0;
    rst_n = 1'b0;
    #(COUNT_NS + 0.3);
    rst_n = 1'b1;
    #(4 * COUNT_NS);
    long_reset  = 1'b0;
    last_result = '0;
  endtask

  task run_case(input integer index);
    string  name;
    integer variant, counts, drop_count, valids_before, starts_before;
    integer measured_length;
    real    frame;
    logic   seen, matched, differ;
    string  alternative;

    name = case_name[index];

    // Settings take effect in RESET, before its first decision
    iin_na    = case_charge[index] / WINDOW_LSB_PER_NA;
    reset_lsb = case_reset[index];
    vtc_lsb   = case_vtc[index];
    frontend.set_decision(case_decide[index], case_near[index], case_band[index]);

    ref_decide = case_decide[index];
    ref_near   = case_near[index];
    ref_band   = case_band[index];
    for (variant = 0; variant < 2; variant = variant + 1) begin
      run_reference(iin_na, case_reset[index], case_vtc[index],
                    long_reset ? RESET_LONG : RESET_SHORT, variant);
      expect_code[variant]   = ref_code;
      expect_ovr[variant]    = ref_ovr;
      expect_zerr[variant]   = ref_zerr;
      expect_length[variant] = ref_length;
    end
    for (counts = RESET; counts <= DONE; counts = counts + 1) begin
      phase_start[counts] = ref_phase_start[counts];
      phase_len[counts]   = ref_phase_len[counts];
    end

    starts_before = starts;
    valids_before = valids;
    armed = 1'b1;
    if (!start) begin
      @(posedge clk);
      #2.0;
      start = 1'b1;
    end

    wait_for(name, 1'b0, starts_before, seen);
    if (!seen) begin
      recover();
      return;
    end
    frame = start_time - CMP_EN_RISE_NS;

    case (case_ending[index])

      CONTINUE, STOP: begin
        // A clean stop drops START three counts before VALID, so that the
        // phase machine sees it low, through the two flops, in DONE
        if (case_ending[index] == STOP)
          fork
            begin
              wait_until(frame + (expect_length[0] - 3) * COUNT_NS + 40.0);
              start = 1'b0;
            end
          join_none

        wait_for(name, 1'b1, valids_before, seen);
        if (!seen) begin
          recover();
          return;
        end
        #1.0;
        measured_length = $rtoi((valid_time - frame) / COUNT_NS + 0.5);
        matched = 1'b0;
        differ = expect_code[0] != expect_code[1] || expect_ovr[0] != expect_ovr[1]
                 || expect_zerr[0] != expect_zerr[1] || expect_length[0] != expect_length[1];
        for (variant = 0; variant < 2; variant = variant + 1)
          if (code === expect_code[variant][9:0] && ovr === expect_ovr[variant]
              && zerr === expect_zerr[variant]
              && measured_length == expect_length[variant])
            matched = 1'b1;
        checked = checked + 1;
        $display("case %s code=%0d ovr=%b zerr=%b counts=%0d expected=%0d/%0d ovr=%b/%b zerr=%b/%b counts=%0d/%0d",
                 name, code, ovr, zerr, measured_length,
                 expect_code[0], expect_code[1], expect_ovr[0], expect_ovr[1],
                 expect_zerr[0], expect_zerr[1], expect_length[0], expect_length[1]);
        alternative = "";
        if (differ)
          alternative = $sformatf(" or code %0d ovr %b zerr %b in %0d counts",
                                  expect_code[0], expect_ovr[0], expect_zerr[0],
                                  expect_length[0]);
        if (!matched)
          fail(name, $sformatf("code %0d ovr %b zerr %b in %0d counts, expected code %0d ovr %b zerr %b in %0d counts%s",
                               code, ovr, zerr, measured_length,
                               expect_code[1], expect_ovr[1], expect_zerr[1], expect_length[1],
                               alternative));
        else if (differ) begin
          if (code === expect_code[1][9:0] && ovr === expect_ovr[1]
              && zerr === expect_zerr[1] && measured_length == expect_length[1])
            edge_seen = edge_seen + 1;
          else
            edge_late = edge_late + 1;
        end
        // The next RESET length follows the flags as reported, so a wrong
        // flag fails its own case only
        last_result = {code, ovr, zerr};
        long_reset  = ovr === 1'b1 || zerr === 1'b1;
        if (case_ending[index] == STOP) check_idle(name, 3, last_result);
      end

      // START drops two counts before the middle of the phase, so that the
      // phase machine sees it low in the middle count and aborts on its edge
      DROP_START: begin
        drop_count = phase_start[case_phase[index]] + phase_len[case_phase[index]] / 2 - 2;
        if (drop_count < 0) drop_count = 0;
        wait_until(frame + drop_count * COUNT_NS + 40.0);
        start = 1'b0;
        wait_until(frame + (drop_count + 3) * COUNT_NS + 1.0);
        check_idle(name, 4, last_result);
        if (valids != valids_before) fail(name, "VALID from an aborted conversion");
        checked = checked + 1;
        $display("case %s aborted after count %0d", name, drop_count + 2);
        if (case_phase[index] != RESET) long_reset = 1'b1;
      end

      PULL_RESET: begin
        drop_count = phase_start[case_phase[index]] + phase_len[case_phase[index]] / 2;
        wait_until(frame + drop_count * COUNT_NS + 42.0);
        rst_n = 1'b0;
        #1.0;
        check_reset_values(name);
        #30.0;
        check_reset_values(name);
        rst_n = 1'b1;
        if (valids != valids_before) fail(name, "VALID from a conversion under RST_N");
        checked = checked + 1;
        $display("case %s reset in count %0d", name, drop_count);
        long_reset  = 1'b0;
        last_result = '0;
      end

    endcase
  endtask

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  // +no_reset leaves RST_N high from power-up, to show that the unknown check
  // sees a missing reset. +reset_only skips the conversions.
  integer index;

  initial begin
    #(200_000 * COUNT_NS);
    $fatal(1, "bench time-out");
  end

  initial begin
    rst_n = 1'bx;
    #0.5;
    rst_n = $test$plusargs("no_reset") ? 1'b1 : 1'b0;

    // Reset holds before the first clock edge
    #0.5;
    watching = 1'b1;
    check_reset_values("power_up");
    #(4 * COUNT_NS + 0.3);
    rst_n = 1'b1;
    #(4 * COUNT_NS);
    check_reset_values("power_up_released");

    if (!$test$plusargs("reset_only")) begin
      build_cases();
      for (index = 0; index < case_count; index = index + 1)
        run_case(index);
    end else begin
      start = 1'b1;
      #(20 * COUNT_NS + 0.3);
      rst_n = 1'b0;
      #1.0;
      check_reset_values("reset_only");
      #30.0;
      rst_n = 1'b1;
      #(20 * COUNT_NS);
    end

    $display("edge_readings seen=%0d late=%0d", edge_seen, edge_late);
    $display("failures = %0d", failures);
    $display("checked_conversions = %0d", checked);
    $display("unknown_outputs = %0d", $countones(unknown_bits));
    $finish;
  end

endmodule
