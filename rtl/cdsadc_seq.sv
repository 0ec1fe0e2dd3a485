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
  localparam int CODE_MAX       = 1023;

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
  // Count-rate state
  // --------------------------------------------------------------------------
  phase_t      phase, phase_next;
  logic [6:0]  count, count_next;
  logic [5:0]  coarse_count, coarse_count_next;
  logic [1:0]  unit, unit_next;
  logic        reset_long, reset_long_next;
  logic        long_pending, long_pending_next;
  logic        ovr_flag, ovr_flag_next;
  logic        zerr_flag, zerr_flag_next;
  logic        publish;
  logic [6:0]  fine_count;
  logic [10:0] code_sum;
  logic [6:0]  counts_done;
  logic [6:0]  reset_len, reset_len_next;

  assign counts_done = count + 7'd1;
  assign reset_len   = reset_long ? 7'(RESET_LONG) : 7'(RESET_SHORT);

  always_comb begin
    phase_next        = phase;
    count_next        = counts_done;
    coarse_count_next = coarse_count;
    unit_next         = unit;
    reset_long_next   = reset_long;
    long_pending_next = long_pending;
    ovr_flag_next     = ovr_flag;
    zerr_flag_next    = zerr_flag;
    publish           = 1'b0;
    fine_count        = '0;

    case (phase)
      IDLE: begin
        count_next = '0;
        if (START) begin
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
          if (CMP_OUT) zerr_flag_next = 1'b1;
        end
      end

      ZERO: begin
        if (CMP_OUT || counts_done == 7'(ZERO_LIMIT)) begin
          phase_next = INTEGRATE;
          count_next = '0;
          if (!CMP_OUT) zerr_flag_next = 1'b1;
        end
      end

      INTEGRATE: begin
        if (counts_done == 7'(INTEGRATE_LEN)) begin
          if (CMP_OUT) phase_next = GAP;
          else         phase_next = COARSE;
          count_next        = '0;
          coarse_count_next = '0;
        end
      end

      COARSE: begin
        coarse_count_next = coarse_count + 6'd1;
        if (CMP_OUT || counts_done == 7'(COARSE_LIMIT)) begin
          phase_next = GAP;
          count_next = '0;
          if (!CMP_OUT) ovr_flag_next = 1'b1;
        end
      end

      GAP: begin
        if (counts_done == 7'(GAP_LEN)) begin
          count_next = '0;
          if (CMP_OUT) begin
            phase_next = DONE;
            publish    = 1'b1;
          end else begin
            phase_next = FINE;
          end
        end
      end

      FINE: begin
        if (CMP_OUT || counts_done == 7'(FINE_LIMIT)) begin
          phase_next = DONE;
          count_next = '0;
          publish    = 1'b1;
          fine_count = counts_done;
          if (!CMP_OUT) ovr_flag_next = 1'b1;
        end
      end

      DONE: begin
        phase_next        = RESET;
        count_next        = '0;
        reset_long_next   = long_pending;
        long_pending_next = 1'b0;
        ovr_flag_next     = 1'b0;
        zerr_flag_next    = 1'b0;
      end
    endcase

    // A dropped START aborts at this boundary. The capacitor may hold a large
    // residue then, so the next conversion gets the long reset.
    if (!START && phase != IDLE) begin
      phase_next        = IDLE;
      count_next        = '0;
      publish           = 1'b0;
      long_pending_next = (phase != DONE) || long_pending;
    end

    code_sum = {coarse_count_next, 5'd0} + {4'd0, fine_count};
    if (publish) begin
      if (code_sum > 11'(CODE_MAX)) ovr_flag_next = 1'b1;
      long_pending_next = ovr_flag_next || zerr_flag_next;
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
  // Result registers, clocked only on the boundary that publishes
  // --------------------------------------------------------------------------
  logic publish_open;
  logic result_clk;

  always_latch begin
    if (!RST_N)          publish_open = 1'b0;
    else if (!COUNT_CLK) publish_open = publish;
  end

  assign result_clk = COUNT_CLK & publish_open;

  always_ff @(posedge result_clk or negedge RST_N) begin
    if (!RST_N) begin
      CODE <= '0;
      OVR  <= 1'b0;
      ZERR <= 1'b0;
    end else begin
      CODE <= code_sum > 11'(CODE_MAX) ? 10'(CODE_MAX) : code_sum[9:0];
      OVR  <= ovr_flag_next;
      ZERR <= zerr_flag_next;
    end
  end

  // --------------------------------------------------------------------------
  // Slot-rate outputs
  // --------------------------------------------------------------------------
  logic       deciding;
  logic [3:0] en_next;

  always_comb begin
    case (phase)
      RESET:     deciding = counts_done == reset_len;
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
    if (!RST_N) begin
      EN     <= '0;
      CMP_EN <= 1'b0;
    end else begin
      EN     <= en_next;
      CMP_EN <= SLOT == 3'd6 && deciding;
    end
  end

endmodule

// ----------------------------------------------------------------------------
// Slot counter, count clock gate and channel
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

  logic [2:0] slot;
  (* keep *) logic clk_n;
  logic       count_open;
  logic       count_clk;
  logic       slot_open;
  logic       slot_clk;

  // Every flop launches on the falling edge of CLK, so one inverter serves
  // them all instead of one per flop from the mapper.
  assign clk_n = ~CLK;

  // Slot counter
  always_ff @(posedge clk_n or negedge RST_N) begin
    if (!RST_N) slot <= '0;
    else        slot <= slot + 3'd1;
  end

  // Clock gates. The count clock passes the falling edge of slot 7 only.
  // EN and CMP_EN can change only on the falling edges of slots 6, 7 and 0.
  always_latch begin
    if (!RST_N) begin
      count_open = 1'b0;
      slot_open  = 1'b0;
    end else if (!clk_n) begin
      count_open = slot == 3'd7;
      slot_open  = slot == 3'd6 || slot == 3'd7 || slot == 3'd0;
    end
  end

  assign count_clk = clk_n & count_open;
  assign slot_clk  = clk_n & slot_open;

  cdsadc_seq_channel channel (
    .SLOT_CLK  (slot_clk),
    .COUNT_CLK (count_clk),
    .RST_N     (RST_N),
    .SLOT      (slot),
    .START     (START),
    .CMP_OUT   (CMP_OUT),
    .EN        (EN),
    .IN_SEL    (IN_SEL),
    .INT_RST   (INT_RST),
    .REF_SEL   (REF_SEL),
    .CMP_EN    (CMP_EN),
    .CODE      (CODE),
    .VALID     (VALID),
    .OVR       (OVR),
    .ZERR      (ZERR)
  );

endmodule
