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

  // capture the decision as the comparators reset
  always_ff @(negedge clk_cmp or negedge rst_n) begin
    if (!rst_n) begin
      hi_q <= 1'b0;
      lo_q <= 1'b1;
    end else begin
      hi_q <= hi;
      lo_q <= lo;
    end
  end

  assign d = {hi_q, lo_q};

  // selects held low while phi2d is low, when the register may change
  assign sel_p = hi_q & phi2d;
  assign sel_n = ~lo_q & ~hi_q & phi2d;
  assign sel_m = lo_q & ~hi_q & phi2d;

endmodule
