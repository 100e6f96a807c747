// ramres sub-DAC control

module ramres_ctrl (
  input  logic       hi,
  input  logic       lo,
  input  logic       clk_cmp,
  input  logic       phi2d,
  input  logic       rst_n,
  output logic       sel_p,
  output logic       sel_m,
  output logic       sel_n,
  output logic [1:0] d
);

  logic hi_q;
  logic lo_q;
  logic plus_q;
  logic middle_q;
  logic minus_q;

  // capture the decision as the comparators reset
  // the selects are decoded ahead of the register, so that each one is a single gate after it
  // hi without lo selects the middle, so the sub-DAC takes D = hi + lo - 1 as the backend does
  always_ff @(negedge clk_cmp or negedge rst_n) begin
    if (!rst_n) begin
      hi_q     <= 1'b0;
      lo_q     <= 1'b1;
      plus_q   <= 1'b0;
      middle_q <= 1'b1;
      minus_q  <= 1'b0;
    end else begin
      hi_q     <= hi;
      lo_q     <= lo;
      plus_q   <= hi & lo;
      middle_q <= hi ^ lo;
      minus_q  <= ~hi & ~lo;
    end
  end

  assign d = {hi_q, lo_q};

  // selects held low while phi2d is low, when the register may change
  assign sel_p = plus_q & phi2d;
  assign sel_m = middle_q & phi2d;
  assign sel_n = minus_q & phi2d;

endmodule
