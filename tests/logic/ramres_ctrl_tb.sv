// ramres_ctrl self-checking bench
`timescale 1ns/10ps

module ramres_ctrl_tb;
  import ramres_ctrl_ref::*;

  localparam int RANDOM_EVENTS = 20000;  // input changes of the random part
  localparam int DEFAULT_SEED = 1;
  localparam int SHOWN = 20;             // failures printed in full
  localparam real SETTLE = 0.5;          // ns from an input change to its check

  // inputs, numbered for the event task
  localparam int HI = 0, LO = 1, CLK = 2, PHI = 3, RST = 4;

  logic hi, lo, clk_cmp, phi2d, rst_n;
  wire  sel_p, sel_m, sel_n;
  wire  [1:0] d;

  ramres_ctrl_dut dut (
    .hi(hi), .lo(lo), .clk_cmp(clk_cmp), .phi2d(phi2d), .rst_n(rst_n),
    .sel_p(sel_p), .sel_m(sel_m), .sel_n(sel_n), .d(d)
  );

  logic [1:0] state;  // the model's register {hi_q, lo_q}
  int events = 0;
  int checks = 0;
  int failures = 0;
  int seed;

  // coverage bins
  int captured [4];          // captures of {hi, lo} = 00, 01, 10, 11 with rst_n high
  int selected [3];          // checks with sel_p, sel_m, sel_n expected high
  int rst_fall_phi_high = 0, rst_fall_phi_low = 0;
  int rst_rise_phi_high = 0, rst_rise_phi_low = 0;
  int rst_rise_clk_low = 0, rst_rise_clk_high = 0;
  int clk_fall_in_reset = 0, clk_rise = 0;
  int decision_change_phi_high = 0;

  function automatic string bits(input logic [4:0] out);
    return $sformatf("sel_p,sel_m,sel_n=%b%b%b d=%b%b", out[4], out[3], out[2], out[1], out[0]);
  endfunction

  task automatic fail(input string event_name, input string what, input logic [4:0] want, input logic [4:0] got);
    failures++;
    if (failures <= SHOWN)
      $display("FAIL t=%0.2f ns after %s: %s; inputs hi=%b lo=%b clk_cmp=%b phi2d=%b rst_n=%b; model %s; design %s",
               $realtime, event_name, what, hi, lo, clk_cmp, phi2d, rst_n, bits(want), bits(got));
  endtask

  // compare the outputs with the model and check the invariants
  task automatic check(input string event_name);
    logic [4:0] want;
    logic [4:0] got;
    int high;
    want = outputs(state, phi2d);
    got = {sel_p, sel_m, sel_n, d};
    checks++;
    if ((^want) === 1'bx)
      fail(event_name, "the model has no known prediction", want, got);
    else if (got !== want)
      fail(event_name, "outputs differ from the model", want, got);
    checks++;
    high = (sel_p === 1'b1) + (sel_m === 1'b1) + (sel_n === 1'b1);
    if (high > 1)
      fail(event_name, "two selects high together", want, got);
    checks++;
    if (phi2d === 1'b0 && {sel_p, sel_m, sel_n} !== 3'b000)
      fail(event_name, "a select is not low while phi2d is low", want, got);
    for (int i = 0; i < 3; i++)
      if (want[4 - i] === 1'b1)
        selected[i]++;
  endtask

  // one input change: the model steps, the design settles, both are compared
  task automatic apply(input int which, input logic value);
    logic clk_before;
    string event_name;
    clk_before = clk_cmp;
    case (which)
      HI: begin
        if (phi2d === 1'b1 && hi !== value) decision_change_phi_high++;
        hi = value;
        event_name = $sformatf("hi=%b", value);
      end
      LO: begin
        if (phi2d === 1'b1 && lo !== value) decision_change_phi_high++;
        lo = value;
        event_name = $sformatf("lo=%b", value);
      end
      CLK: begin
        if (clk_before === 1'b1 && value === 1'b0) begin
          if (rst_n === 1'b1) captured[{hi, lo}]++;
          else clk_fall_in_reset++;
        end
        if (clk_before === 1'b0 && value === 1'b1) clk_rise++;
        clk_cmp = value;
        event_name = $sformatf("clk_cmp=%b", value);
      end
      PHI: begin
        phi2d = value;
        event_name = $sformatf("phi2d=%b", value);
      end
      RST: begin
        if (rst_n === 1'b1 && value === 1'b0) begin
          if (phi2d === 1'b1) rst_fall_phi_high++;
          else rst_fall_phi_low++;
        end
        if (rst_n === 1'b0 && value === 1'b1) begin
          if (phi2d === 1'b1) rst_rise_phi_high++;
          else rst_rise_phi_low++;
          if (clk_cmp === 1'b1) rst_rise_clk_high++;
          else rst_rise_clk_low++;
        end
        rst_n = value;
        event_name = $sformatf("rst_n=%b", value);
      end
      default: $fatal(1, "ramres_ctrl_tb: no input numbered %0d", which);
    endcase
    state = next_state(state, clk_before, clk_cmp, rst_n, hi, lo);
    events++;
    #(SETTLE);
    check(event_name);
  endtask

  // one period of the stage: decision, capture as clk_cmp falls, amplify with phi2d high while the
  // comparators move on, then phi2d falls and clk_cmp rises for the next decision
  task automatic period(input logic [1:0] decision);
    apply(HI, decision[1]);
    apply(LO, decision[0]);
    apply(CLK, 1'b0);
    apply(PHI, 1'b1);
    apply(HI, ~decision[1]);
    apply(LO, ~decision[0]);
    apply(PHI, 1'b0);
    apply(CLK, 1'b1);
  endtask

  // a period in which rst_n falls while phi2d is high and rises later in the same phase
  task automatic reset_in_amplify(input logic [1:0] decision);
    apply(HI, decision[1]);
    apply(LO, decision[0]);
    apply(CLK, 1'b0);
    apply(PHI, 1'b1);
    apply(RST, 1'b0);
    apply(HI, ~decision[1]);
    apply(RST, 1'b1);
    apply(PHI, 1'b0);
    apply(CLK, 1'b1);
  endtask

  task automatic directed();
    // every transition between the four hi/lo combinations, with phi2d low and high in each
    for (int first = 0; first < 4; first++)
      for (int second = 0; second < 4; second++) begin
        period(first[1:0]);
        period(second[1:0]);
      end
    // reset during amplify, from every code
    for (int code_now = 0; code_now < 4; code_now++)
      reset_in_amplify(code_now[1:0]);
    // reset while clk_cmp is high, a falling edge of clk_cmp inside the reset, which must not
    // capture, release while clk_cmp is low, then a normal period
    period(2'b11);
    apply(RST, 1'b0);
    apply(HI, 1'b0);
    apply(LO, 1'b0);
    apply(CLK, 1'b0);
    apply(PHI, 1'b1);
    apply(PHI, 1'b0);
    apply(RST, 1'b1);
    apply(CLK, 1'b1);
    period(2'b00);
    // reset over the rising edge of phi2d, released while phi2d is high
    apply(HI, 1'b1);
    apply(LO, 1'b1);
    apply(CLK, 1'b0);
    apply(RST, 1'b0);
    apply(PHI, 1'b1);
    apply(RST, 1'b1);
    apply(PHI, 1'b0);
    apply(CLK, 1'b1);
    // reset while phi2d and clk_cmp are low, released after clk_cmp rises
    period(2'b10);
    apply(CLK, 1'b0);
    apply(RST, 1'b0);
    apply(CLK, 1'b1);
    apply(RST, 1'b1);
    period(2'b11);
    // phi2d pulses with no clock edge: the selects follow phi2d with the held code
    for (int i = 0; i < 3; i++) begin
      apply(PHI, 1'b1);
      apply(HI, ~hi);
      apply(PHI, 1'b0);
      apply(LO, ~lo);
    end
    // a rising edge of clk_cmp does not capture
    apply(CLK, 1'b0);
    apply(HI, 1'b0);
    apply(LO, 1'b0);
    apply(CLK, 1'b1);
    apply(PHI, 1'b1);
    apply(PHI, 1'b0);
  endtask

  // random input changes from a fixed seed; rst_n is released quickly once asserted, so that most
  // of the random part runs out of reset
  task automatic random_part(input int count);
    int pick;
    int gap;
    for (int i = 0; i < count; i++) begin
      if (rst_n === 1'b0 && $unsigned($random(seed)) % 2 == 0) begin
        apply(RST, 1'b1);
      end else begin
        pick = $unsigned($random(seed)) % 100;
        if (pick < 24) apply(HI, ~hi);
        else if (pick < 48) apply(LO, ~lo);
        else if (pick < 72) apply(CLK, ~clk_cmp);
        else if (pick < 96) apply(PHI, ~phi2d);
        else apply(RST, ~rst_n);
      end
      gap = $unsigned($random(seed)) % 8;
      #(0.5 * gap);
    end
  endtask

  task automatic bin(input string name, input int count);
    $display("ramres_ctrl_tb: cover %s = %0d", name, count);
    if (count == 0) begin
      failures++;
      $display("FAIL coverage: %s never reached", name);
    end
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed))
      seed = DEFAULT_SEED;
    for (int i = 0; i < 4; i++) captured[i] = 0;
    for (int i = 0; i < 3; i++) selected[i] = 0;
    $display("ramres_ctrl_tb: view = %s", dut.VIEW);
    $display("ramres_ctrl_tb: seed = %0d", seed);
    // power-up: registers unknown, inputs driven, rst_n asserted
    state = 2'bxx;
    hi = 1'b0;
    lo = 1'b0;
    clk_cmp = 1'b1;
    phi2d = 1'b0;
    rst_n = 1'b0;
    state = next_state(state, 1'b1, 1'b1, rst_n, hi, lo);
    events++;
    #(SETTLE);
    check("power-up with rst_n=0");
    apply(PHI, 1'b1);
    apply(PHI, 1'b0);
    apply(RST, 1'b1);
    directed();
    $display("ramres_ctrl_tb: directed events = %0d", events);
    random_part(RANDOM_EVENTS);
    bin("capture hi=0 lo=0", captured[0]);
    bin("capture hi=0 lo=1", captured[1]);
    bin("capture hi=1 lo=0", captured[2]);
    bin("capture hi=1 lo=1", captured[3]);
    bin("sel_p expected high", selected[0]);
    bin("sel_m expected high", selected[1]);
    bin("sel_n expected high", selected[2]);
    bin("rst_n falls with phi2d high", rst_fall_phi_high);
    bin("rst_n falls with phi2d low", rst_fall_phi_low);
    bin("rst_n rises with phi2d high", rst_rise_phi_high);
    bin("rst_n rises with phi2d low", rst_rise_phi_low);
    bin("rst_n rises with clk_cmp high", rst_rise_clk_high);
    bin("rst_n rises with clk_cmp low", rst_rise_clk_low);
    bin("clk_cmp falls in reset", clk_fall_in_reset);
    bin("clk_cmp rises", clk_rise);
    bin("hi or lo changes with phi2d high", decision_change_phi_high);
    $display("ramres_ctrl_tb: events = %0d", events);
    $display("ramres_ctrl_tb: checks = %0d", checks);
    $display("ramres_ctrl_tb: failures = %0d", failures);
    $display("ramres_ctrl_tb: end");
    $finish;
  end

endmodule
