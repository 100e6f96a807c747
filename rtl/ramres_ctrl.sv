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
  logic plus;
  logic middle;
  logic minus;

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

  // decode after the register, so that the selects and d come from the same two flip-flops
  // A decision that resolves just before the capture edge can miss a flip-flop behind a decode gate
  // and still reach the one of d. hi without lo selects the middle, so the sub-DAC takes
  // D = hi + lo - 1 as the backend does.
  assign plus   = hi_q & lo_q;
  assign middle = hi_q ^ lo_q;
  assign minus  = ~hi_q & ~lo_q;

  // selects held low while phi2d is low, when the register may change
  assign sel_p = plus & phi2d;
  assign sel_m = middle & phi2d;
  assign sel_n = minus & phi2d;

endmodule
