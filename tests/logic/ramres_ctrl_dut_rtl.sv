// ramres_ctrl RTL behind the bench ports
`timescale 1ns/10ps

module ramres_ctrl_dut (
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

  localparam string VIEW = "rtl";

  ramres_ctrl dut (
    .hi(hi), .lo(lo), .clk_cmp(clk_cmp), .phi2d(phi2d), .rst_n(rst_n),
    .sel_p(sel_p), .sel_m(sel_m), .sel_n(sel_n), .d(d)
  );

endmodule
