// ============================================================================
// cdsadc_seq.sv   conversion sequencer of the cascaded dual-slope ADC
// ============================================================================

`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// Per-channel phase machine
// ----------------------------------------------------------------------------
module cdsadc_seq_channel (
  input  logic       SLOT_CLK,
  input  logic       COUNT_CLK,
  input  logic       FIRE_CLK,
  input  logic       CAPTURE_CLK,
  input  logic       RST_N,
  input  logic [2:0] SLOT,
  input  logic       START,
  input  logic       CMP_OUT,
  output logic [3:0] EN,
  output logic       IN_SEL,
  output logic       INT_RST,
  output logic       REF_SEL,
  output logic       CMP_EN,
  output logic [9:0] CODE,
  output logic       VALID,
  output logic       OVR,
  output logic       ZERR
);

  // Phase limits in counts
  localparam int RESET_SHORT    = 3;
  localparam int RESET_LONG     = 6;
  localparam int ZERO_LIMIT     = 56;
  localparam int INTEGRATE_LEN  = 28;
  localparam int COARSE_LIMIT   = 33;
  localparam int GAP_LEN        = 2;
  localparam int FINE_LIMIT     = 96;
  localparam int FINE_ALONE     = 127;
  localparam int CODE_MAX       = 1023;

  // The comparator fires after the falling edge of this slot
  localparam int FIRE_SLOT = 4;

  typedef enum logic [2:0] {
    IDLE      = 3'd0,
    RESET     = 3'd1,
    ZERO      = 3'd2,
    INTEGRATE = 3'd3,
    COARSE    = 3'd4,
    GAP       = 3'd5,
    FINE      = 3'd6,
    DONE      = 3'd7
  } phase_t;

  // --------------------------------------------------------------------------
  // Decision capture
  // --------------------------------------------------------------------------
  // CMP_OUT enters this flop only, on the rising edge of slot 7, 15.6 ns after
  // the fire's falling edge. Every next-state term below reads the captured
  // bit, so a decision that lands at the capture edge still gives one reading
  // to the whole state.
  logic decision;

  always_ff @(posedge CAPTURE_CLK or negedge RST_N) begin
    if (!RST_N) decision <= 1'b0;
    else        decision <= CMP_OUT;
  end

  // START comes from outside the clock domain
  logic [1:0] start_sync;
  logic       started;

  always_ff @(posedge COUNT_CLK or negedge RST_N) begin
    if (!RST_N) start_sync <= '0;
    else        start_sync <= {start_sync[0], START};
  end

  assign started = start_sync[1];

  // --------------------------------------------------------------------------
  // Count-rate state
  // --------------------------------------------------------------------------
  phase_t      phase, phase_next;
  logic [6:0]  count, count_next;
  logic [5:0]  coarse_count, coarse_count_next;
  logic [6:0]  fine_count, fine_count_next;
  logic [1:0]  unit, unit_next;
  logic        reset_long, reset_long_next;
  logic        long_pending, long_pending_next;
  logic        ovr_flag, ovr_flag_next;
  logic        zerr_flag, zerr_flag_next;
  logic [6:0]  counts_done;
  logic [6:0]  reset_len, reset_len_next;

  // Result of DONE, from registers only
  logic [10:0] code_sum;
  logic        over_range;
  logic        ovr_result;
  logic        publish;

  logic [6:0]  fine_limit;

  assign counts_done = count + 7'd1;
  assign fine_limit  = coarse_count == '0 ? 7'(FINE_ALONE) : 7'(FINE_LIMIT);
  assign reset_len   = reset_long ? 7'(RESET_LONG) : 7'(RESET_SHORT);
  assign code_sum    = {coarse_count, 5'd0} + {4'd0, fine_count};
  assign over_range  = code_sum > 11'(CODE_MAX);
  assign ovr_result  = ovr_flag || over_range;
  assign publish     = phase == DONE;

  always_comb begin
    phase_next        = phase;
    count_next        = counts_done;
    coarse_count_next = coarse_count;
    fine_count_next   = fine_count;
    unit_next         = unit;
    reset_long_next   = reset_long;
    long_pending_next = long_pending;
    ovr_flag_next     = ovr_flag;
    zerr_flag_next    = zerr_flag;

    case (phase)
      IDLE: begin
        count_next = '0;
        if (started) begin
          phase_next        = RESET;
          reset_long_next   = long_pending;
          long_pending_next = 1'b0;
          ovr_flag_next     = 1'b0;
          zerr_flag_next    = 1'b0;
        end
      end

      RESET: begin
        if (counts_done == reset_len) begin
          phase_next = ZERO;
          count_next = '0;
          if (decision) zerr_flag_next = 1'b1;
        end
      end

      ZERO: begin
        if (decision || counts_done == 7'(ZERO_LIMIT)) begin
          phase_next = INTEGRATE;
          count_next = '0;
          if (!decision) zerr_flag_next = 1'b1;
        end
      end

      INTEGRATE: begin
        coarse_count_next = '0;
        if (counts_done == 7'(INTEGRATE_LEN)) begin
          if (decision) phase_next = GAP;
          else          phase_next = COARSE;
          count_next = '0;
        end
      end

      COARSE: begin
        coarse_count_next = coarse_count + 6'd1;
        if (decision || counts_done == 7'(COARSE_LIMIT)) begin
          phase_next = GAP;
          count_next = '0;
          if (!decision) ovr_flag_next = 1'b1;
        end
      end

      GAP: begin
        fine_count_next = '0;
        if (counts_done == 7'(GAP_LEN)) begin
          if (decision) phase_next = DONE;
          else          phase_next = FINE;
          count_next = '0;
        end
      end

      // fine_count follows every FINE count, so the exit needs no load.
      // With COARSE skipped FINE counts the whole charge, up to k S, which
      // reaches about 121 LSB at the largest rppd times cap_cmim.
      FINE: begin
        fine_count_next = counts_done;
        if (decision || counts_done == fine_limit) begin
          phase_next = DONE;
          count_next = '0;
          if (!decision) ovr_flag_next = 1'b1;
        end
      end

      // The sum and its compare had a whole count to settle
      DONE: begin
        if (started) phase_next = RESET;
        else         phase_next = IDLE;
        count_next        = '0;
        reset_long_next   = ovr_result || zerr_flag;
        long_pending_next = ovr_result || zerr_flag;
        ovr_flag_next     = 1'b0;
        zerr_flag_next    = 1'b0;
      end
    endcase

    // A dropped START aborts at this boundary. The capacitor may hold a large
    // residue then, so the next conversion gets the long reset. RESET has
    // held it at its reset level, so a RESET cut short passes on only its
    // own length.
    if (!started && phase != IDLE && phase != DONE) begin
      phase_next        = IDLE;
      count_next        = '0;
      long_pending_next = phase == RESET ? reset_long : 1'b1;
    end

    if (phase_next == ZERO || phase_next == FINE)
      unit_next = unit + 2'd1;

    reset_len_next = reset_long_next ? 7'(RESET_LONG) : 7'(RESET_SHORT);
  end

  always_ff @(posedge COUNT_CLK or negedge RST_N) begin
    if (!RST_N) begin
      phase        <= IDLE;
      count        <= '0;
      coarse_count <= '0;
      fine_count   <= '0;
      unit         <= '0;
      reset_long   <= 1'b0;
      long_pending <= 1'b0;
      ovr_flag     <= 1'b0;
      zerr_flag    <= 1'b0;
      IN_SEL       <= 1'b0;
      INT_RST      <= 1'b1;
      REF_SEL      <= 1'b1;
      VALID        <= 1'b0;
    end else begin
      phase        <= phase_next;
      count        <= count_next;
      coarse_count <= coarse_count_next;
      fine_count   <= fine_count_next;
      unit         <= unit_next;
      reset_long   <= reset_long_next;
      long_pending <= long_pending_next;
      ovr_flag     <= ovr_flag_next;
      zerr_flag    <= zerr_flag_next;
      IN_SEL       <= phase_next == INTEGRATE;
      INT_RST      <= phase_next == IDLE
                   || (phase_next == RESET && count_next < reset_len_next - 7'd1);
      REF_SEL      <= !(phase_next == INTEGRATE || phase_next == COARSE);
      VALID        <= publish;
    end
  end

  // --------------------------------------------------------------------------
  // Result registers, clocked only on the boundary that ends DONE
  // --------------------------------------------------------------------------
  logic publish_open;
  logic result_clk;

  always_latch begin
    if (!COUNT_CLK) publish_open = publish;
  end

  assign result_clk = COUNT_CLK & publish_open;

  always_ff @(posedge result_clk or negedge RST_N) begin
    if (!RST_N) begin
      CODE <= '0;
      OVR  <= 1'b0;
      ZERR <= 1'b0;
    end else begin
      CODE <= over_range ? 10'(CODE_MAX) : code_sum[9:0];
      OVR  <= ovr_result;
      ZERR <= zerr_flag;
    end
  end

  // --------------------------------------------------------------------------
  // Slot-rate outputs
  // --------------------------------------------------------------------------
  // Every RESET count decides, so the comparator's output latch holds a real
  // reading before the one at the end of RESET that counts.
  logic       deciding;
  logic [3:0] en_next;

  always_comb begin
    case (phase)
      RESET:     deciding = 1'b1;
      ZERO:      deciding = 1'b1;
      INTEGRATE: deciding = counts_done == 7'(INTEGRATE_LEN);
      COARSE:    deciding = 1'b1;
      GAP:       deciding = counts_done == 7'(GAP_LEN);
      FINE:      deciding = 1'b1;
      default:   deciding = 1'b0;
    endcase
  end

  // EN is set for slot 0 on the count boundary, so the next phase picks it
  always_comb begin
    en_next = '0;
    if (SLOT == 3'd7) begin
      if (phase_next == COARSE)
        en_next = 4'b1111;
      else if (phase_next == ZERO || phase_next == FINE)
        en_next = 4'b0001 << unit;
    end else if (phase == COARSE) begin
      en_next = 4'b1111;
    end
  end

  always_ff @(posedge SLOT_CLK or negedge RST_N) begin
    if (!RST_N) EN <= '0;
    else        EN <= en_next;
  end

  // CMP_EN rises half a slot ahead of the fire's falling edge, so the
  // comparator's replica chain starts from that edge and not from this
  // flop's clock-to-output. It drops on the next rising edge.
  always_ff @(posedge FIRE_CLK or negedge RST_N) begin
    if (!RST_N) CMP_EN <= 1'b0;
    else        CMP_EN <= SLOT == 3'(FIRE_SLOT) && deciding;
  end

endmodule

// ----------------------------------------------------------------------------
// Reset synchroniser, slot counter, clock gates and channel
// ----------------------------------------------------------------------------
module cdsadc_seq (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       START,
  input  logic       CMP_OUT,
  output logic [3:0] EN,
  output logic       IN_SEL,
  output logic       INT_RST,
  output logic       REF_SEL,
  output logic       CMP_EN,
  output logic [9:0] CODE,
  output logic       VALID,
  output logic       OVR,
  output logic       ZERR
);

  (* keep *) logic clk_n;
  logic [1:0] reset_sync;
  logic       reset_n;
  logic [2:0] slot;
  logic       count_open;
  logic       count_clk;
  logic       slot_open;
  logic       slot_clk;
  logic       fire_open;
  logic       fire_clk;
  logic       capture_open;
  logic       capture_clk;

  // Every flop but CMP_EN and the decision capture launches on the falling
  // edge of CLK, so one inverter serves them all instead of one per flop from
  // the mapper.
  assign clk_n = ~CLK;

  // RST_N is asserted at once and released through two flops
  always_ff @(posedge clk_n or negedge RST_N) begin
    if (!RST_N) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Slot counter
  always_ff @(posedge clk_n or negedge reset_n) begin
    if (!reset_n) slot <= '0;
    else          slot <= slot + 3'd1;
  end

  // Clock gates. The gates need no reset, because each latch follows the slot
  // counter for half of every slot. The count clock passes the falling edge
  // of slot 7, and EN changes only on the falling edges of slots 7 and 0.
  // CMP_EN changes on the rising edges of slots 4 and 5, and the decision is
  // captured on the rising edge of slot 7.
  always_latch begin
    if (!clk_n) begin
      count_open = slot == 3'd7;
      slot_open  = slot == 3'd7 || slot == 3'd0;
    end
  end

  always_latch begin
    if (!CLK) begin
      fire_open    = slot == 3'd4 || slot == 3'd5;
      capture_open = slot == 3'd7;
    end
  end

  assign count_clk   = clk_n & count_open;
  assign slot_clk    = clk_n & slot_open;
  assign fire_clk    = CLK & fire_open;
  assign capture_clk = CLK & capture_open;

  cdsadc_seq_channel channel (
    .SLOT_CLK    (slot_clk),
    .COUNT_CLK   (count_clk),
    .FIRE_CLK    (fire_clk),
    .CAPTURE_CLK (capture_clk),
    .RST_N       (reset_n),
    .SLOT        (slot),
    .START       (START),
    .CMP_OUT     (CMP_OUT),
    .EN          (EN),
    .IN_SEL      (IN_SEL),
    .INT_RST     (INT_RST),
    .REF_SEL     (REF_SEL),
    .CMP_EN      (CMP_EN),
    .CODE        (CODE),
    .VALID       (VALID),
    .OVR         (OVR),
    .ZERR        (ZERR)
  );

endmodule
