// ramres_ctrl reference model
`timescale 1ns/10ps

package ramres_ctrl_ref;

  // the register {hi_q, lo_q} after reset: the middle code
  localparam logic [1:0] RESET_STATE = 2'b01;

  // the register after one input change, from the register before it and the inputs before and after
  function automatic logic [1:0] next_state(input logic [1:0] state,
                                            input logic clk_before, input logic clk_after,
                                            input logic rst_n, input logic hi, input logic lo);
    if (rst_n === 1'b0)
      return RESET_STATE;                  // asynchronous, holds for as long as rst_n is low
    if (clk_before === 1'b1 && clk_after === 1'b0)
      return {hi, lo};                     // capture on the falling edge of clk_cmp
    return state;
  endfunction

  // the sub-DAC code D = hi + lo - 1 that a register selects; hi without lo gives the middle code,
  // and a register that is not known gives UNKNOWN
  localparam int UNKNOWN = 2;

  function automatic int code(input logic [1:0] state);
    case (state)
      2'b11:   return 1;
      2'b01:   return 0;
      2'b10:   return 0;
      2'b00:   return -1;
      default: return UNKNOWN;
    endcase
  endfunction

  // outputs {sel_p, sel_m, sel_n, d[1], d[0]} for a register and a level of phi2d
  function automatic logic [4:0] outputs(input logic [1:0] state, input logic phi2d);
    logic [2:0] sel;
    sel = 3'b000;
    if (phi2d !== 1'b0 && phi2d !== 1'b1)
      sel = 3'bxxx;
    else if (phi2d === 1'b1) begin
      case (code(state))
        1:       sel = 3'b100;
        0:       sel = 3'b010;
        -1:      sel = 3'b001;
        default: sel = 3'bxxx;
      endcase
    end
    return {sel, state};
  endfunction

endpackage
