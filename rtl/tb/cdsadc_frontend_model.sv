// ============================================================================
// cdsadc_frontend_model.sv   behavioural integrator, units and comparator
// ============================================================================

`timescale 1ns/1ps

// The output is kept in fine LSB relative to V_TF, so V_TC sits at -S.
// A unit pulse adds one LSB and the input takes 2 LSB a slot per I_U.
module cdsadc_frontend_model #(
  parameter real UNIT_NA      = 2500.0,
  parameter real FIRE_DELAY   = 1.5
) (
  input  logic       CLK,
  input  logic [3:0] EN,
  input  logic       IN_SEL,
  input  logic       INT_RST,
  input  logic       REF_SEL,
  input  logic       CMP_EN,
  input  real        IIN_NA,
  input  real        RESET_LSB,
  input  real        VTC_LSB,
  output logic       CMP_OUT,
  output real        VOUT_LSB
);

  logic [3:0] gate;
  logic       selected;
  logic       shorted;
  real        threshold;
  real        overdrive;
  real        delay;

  // Decision delay after the fire, set by a testbench through set_decision.
  // Inputs within near_lsb of the threshold take near_ns instead, as a latch
  // near balance resolves late.
  real decide_ns = 0.0;
  real near_ns   = 0.0;
  real near_lsb  = 0.0;

  task set_decision(input real decide, input real near, input real band);
    decide_ns = decide;
    near_ns   = near;
    near_lsb  = band;
  endtask

  initial begin
    VOUT_LSB = 0.0;
    CMP_OUT  = 1'b0;
  end

  // Unit gates and switch states taken at the rising edge
  always @(posedge CLK) begin
    gate     = EN;
    selected = IN_SEL;
    shorted  = INT_RST;
  end

  // Charge of the period that ends at this falling edge
  always @(negedge CLK) begin
    if (shorted === 1'b1)
      VOUT_LSB = RESET_LSB;
    else begin
      VOUT_LSB = VOUT_LSB + $countones(gate);
      if (selected === 1'b1)
        VOUT_LSB = VOUT_LSB - 2.0 * IIN_NA / UNIT_NA;
    end
  end

  // Comparator fires after the falling edge with no pulse flowing. The
  // output is a nonblocking update, so a decision that lands on a clock edge
  // is seen by the flops of that edge as the old value.
  always @(negedge CLK) begin
    #(FIRE_DELAY);
    if (CMP_EN === 1'b1) begin
      threshold = REF_SEL === 1'b1 ? 0.0 : VTC_LSB;
      overdrive = VOUT_LSB - threshold;
      delay     = (overdrive < near_lsb && overdrive > -near_lsb) ? near_ns : decide_ns;
      CMP_OUT  <= #(delay) VOUT_LSB > threshold;
    end
  end

endmodule
