// ramres_ctrl reset test
`timescale 1ns/10ps

module ramres_ctrl_reset_tb;
  import ramres_ctrl_ref::*;

  localparam int SHOWN = 20;     // failures printed in full
  localparam real SETTLE = 0.5;  // ns from an input change to its check

  logic hi, lo, clk_cmp, phi2d, rst_n;
  wire  sel_p, sel_m, sel_n;
  wire  [1:0] d;

  ramres_ctrl_dut dut (
    .hi(hi), .lo(lo), .clk_cmp(clk_cmp), .phi2d(phi2d), .rst_n(rst_n),
    .sel_p(sel_p), .sel_m(sel_m), .sel_n(sel_n), .d(d)
  );

  int checks = 0;
  int unknowns = 0;
  int failures = 0;
  int shown = 0;
  int start_phi2d;
  int rst_at_power_up;

  // count the unknown output bits, and compare the known ones with the reset code of the model
  task automatic check(input string step);
    logic [4:0] want;
    logic [4:0] got;
    int found;
    int wrong;
    want = outputs(RESET_STATE, phi2d);
    got = {sel_p, sel_m, sel_n, d};
    found = 0;
    wrong = 0;
    for (int i = 0; i < 5; i++) begin
      if (got[i] !== 1'b0 && got[i] !== 1'b1)
        found++;
      else if (got[i] !== want[i])
        wrong++;
    end
    checks++;
    unknowns += found;
    if (wrong > 0)
      failures++;
    if (found > 0 || wrong > 0) begin
      shown++;
      if (shown <= SHOWN)
        $display("FAIL %s: %0d unknown and %0d wrong outputs; phi2d=%b rst_n=%b clk_cmp=%b; want sel_p,sel_m,sel_n=%b d=%b, got sel_p,sel_m,sel_n=%b%b%b d=%b",
                 step, found, wrong, phi2d, rst_n, clk_cmp, want[4:2], want[1:0], sel_p, sel_m, sel_n, d);
    end
  endtask

  task automatic step(input string name);
    #(SETTLE);
    check(name);
  endtask

  task automatic both_phi2d(input string name);
    step(name);
    phi2d = ~phi2d;
    step({name, ", phi2d moved"});
    phi2d = ~phi2d;
    step({name, ", phi2d back"});
  endtask

  initial begin
    if (!$value$plusargs("phi2d=%d", start_phi2d))
      $fatal(1, "ramres_ctrl_reset_tb: no +phi2d= plusarg");
    if (!$value$plusargs("rst_at_power_up=%d", rst_at_power_up))
      $fatal(1, "ramres_ctrl_reset_tb: no +rst_at_power_up= plusarg");
    $display("ramres_ctrl_reset_tb: view = %s", dut.VIEW);
    $display("ramres_ctrl_reset_tb: phi2d at power-up = %0d", start_phi2d);
    $display("ramres_ctrl_reset_tb: rst_n low at power-up = %0d", rst_at_power_up);
    hi = 1'bx;
    lo = 1'bx;
    clk_cmp = 1'b1;
    phi2d = start_phi2d[0];
    if (rst_at_power_up != 0) begin
      rst_n = 1'b0;
    end else begin
      rst_n = 1'b1;
      #(SETTLE);
      // the test means something only if the registers start unknown
      if (d !== 2'bxx) begin
        failures++;
        $display("FAIL power-up: d=%b before reset, where both registers should be unknown", d);
      end
      rst_n = 1'b0;
    end
    both_phi2d("rst_n asserted");
    clk_cmp = 1'b0;
    both_phi2d("clk_cmp fallen in reset");
    clk_cmp = 1'b1;
    both_phi2d("clk_cmp risen in reset");
    rst_n = 1'b1;
    both_phi2d("rst_n released with clk_cmp high");
    rst_n = 1'b0;
    step("rst_n asserted again");
    clk_cmp = 1'b0;
    step("clk_cmp fallen in reset");
    rst_n = 1'b1;
    both_phi2d("rst_n released with clk_cmp low");
    $display("ramres_ctrl_reset_tb: checks = %0d", checks);
    $display("ramres_ctrl_reset_tb: unknowns = %0d", unknowns);
    $display("ramres_ctrl_reset_tb: failures = %0d", failures);
    $display("ramres_ctrl_reset_tb: end");
    $finish;
  end

endmodule
