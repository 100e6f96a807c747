// ramres_ctrl netlist behind the bench ports
`timescale 1ns/10ps

module ramres_ctrl_dut (
  input  wire       hi,
  input  wire       lo,
  input  wire       clk_cmp,
  input  wire       phi2d,
  input  wire       rst_n,
  output wire       sel_p,
  output wire       sel_m,
  output wire       sel_n,
  output wire [1:0] d
);

  localparam string VIEW = "netlist";

  // splitnets -ports in rtl/synth.ys leaves the bus d as the ports \d[1] and \d[0]
  ramres_ctrl dut (
    .hi(hi), .lo(lo), .clk_cmp(clk_cmp), .phi2d(phi2d), .rst_n(rst_n),
    .sel_p(sel_p), .sel_m(sel_m), .sel_n(sel_n), .\d[1] (d[1]), .\d[0] (d[0])
  );

endmodule
