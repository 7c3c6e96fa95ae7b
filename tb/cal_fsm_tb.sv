// cal_fsm_tb -- Icarus test of the wake-up and trim sequence of rtl/cal_fsm.sv against a
// behavioural comparator: the readout is modelled by a target code T, and cmp = 1
// (vout > vref) when the code under trial is above T, so the SAR must end at T.
// Covers: OFF outputs, the 41-cycle sequence and the edge of every state change, the
// SAR result, HOLD and RELEASE (R5: code stable a cycle before rst_ro falls, done at
// least 2 cycles after), err with cmp stuck at 0 and at 1 (R8), en and rst_n dropped
// mid-SAR (asynchronous return to OFF, restart at SYNC).
`timescale 1ns / 1ps

module cal_fsm_tb;

  localparam real TCLK = 30517.578;  // 32.768 kHz

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       cmp;
  logic       rst_pr, rst_ro, clk_cmp, done, err;
  logic [7:0] code;

  logic [7:0] targets[6] = '{8'h5A, 8'h01, 8'h80, 8'h7F, 8'hFE, 8'hA5};

  int passed = 0;
  int failed = 0;

  // comparator model: 0 = behavioural target, 1 = stuck at 0, 2 = stuck at 1
  int         cmp_mode = 0;
  logic [7:0] target = 8'h5A;
  logic       cmp_q = 1'b0;  // the StrongARM's SR latch: updated at clk_cmp's rising edge

  always @(posedge clk_cmp) cmp_q <= #200 (code > target);
  assign cmp = (cmp_mode == 1) ? 1'b0 : (cmp_mode == 2) ? 1'b1 : cmp_q;

  cal_fsm dut (.*);

  always #(TCLK / 2) clk = ~clk;

  // edge counter since the last en rise
  int edges = 0;
  always @(posedge clk) edges <= edges + 1;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  task automatic check_off(input string where);
    check(code == 8'h80 && rst_pr && rst_ro && !clk_cmp && !done && !err,
          $sformatf("%s: OFF outputs (code %h rst_pr %b rst_ro %b clk_cmp %b done %b err %b)",
                    where, code, rst_pr, rst_ro, clk_cmp, done, err));
  endtask

  // record of one run: the edge index (1 = first edge after en rose) of each event
  int e_rst_pr_fall, e_rst_ro_fall, e_done, e_last_code, n_cmp_pulses, cmp_len_bad;

  // runs one sequence from en rising (half a cycle after a falling clock edge) to done,
  // and checks its timing; returns with en still high
  task automatic run_sequence(input string name);
    int e0;
    logic [7:0] code_prev;
    logic rst_pr_prev, rst_ro_prev, clk_cmp_prev;
    e_rst_pr_fall = -1; e_rst_ro_fall = -1; e_done = -1; e_last_code = -1;
    n_cmp_pulses = 0; cmp_len_bad = 0;
    @(negedge clk);
    #(TCLK / 4);
    en = 1'b1;
    e0 = edges;
    code_prev = code; rst_pr_prev = rst_pr; rst_ro_prev = rst_ro; clk_cmp_prev = clk_cmp;
    while (!done && edges - e0 < 60) begin
      @(posedge clk);
      #1000;  // after clk-to-q
      if (code !== code_prev) e_last_code = edges - e0;
      if (rst_pr_prev && !rst_pr) e_rst_pr_fall = edges - e0;
      if (rst_ro_prev && !rst_ro) e_rst_ro_fall = edges - e0;
      if (!clk_cmp_prev && clk_cmp) n_cmp_pulses++;
      if (clk_cmp_prev && clk_cmp) cmp_len_bad++;  // clk_cmp high two cycles running
      if (done) e_done = edges - e0;
      code_prev = code; rst_pr_prev = rst_pr; rst_ro_prev = rst_ro; clk_cmp_prev = clk_cmp;
    end
    check(e_rst_pr_fall == 19, $sformatf("%s: rst_pr falls at edge %0d, expected 19 (SYNC 2 + WAKE 16)", name, e_rst_pr_fall));
    check(e_rst_ro_fall == 40, $sformatf("%s: rst_ro falls at edge %0d, expected 40", name, e_rst_ro_fall));
    check(e_done == 42, $sformatf("%s: done rises at edge %0d, expected 42 (41 cycles from the first edge)", name, e_done));
    check(e_rst_ro_fall - e_last_code >= 1, $sformatf("%s: code last changed at edge %0d, rst_ro fell at %0d (HOLD)", name, e_last_code, e_rst_ro_fall));
    check(e_done - e_rst_ro_fall >= 2, $sformatf("%s: done %0d cycles after rst_ro fell (RELEASE)", name, e_done - e_rst_ro_fall));
    check(n_cmp_pulses == 8 && cmp_len_bad == 0, $sformatf("%s: %0d clk_cmp pulses, %0d over one cycle", name, n_cmp_pulses, cmp_len_bad));
  endtask

  task automatic expect_result(input string name, input logic [7:0] c, input logic e);
    check(done && code == c && err == e && !rst_pr && !rst_ro && !clk_cmp,
          $sformatf("%s: code %h err %b done %b (expected %h err %b)", name, code, err, done, c, e));
  endtask

  task automatic drop_en;
    @(negedge clk);
    en = 1'b0;
    #(TCLK);
  endtask

  initial begin
    // power-up in reset
    #(3 * TCLK);
    check_off("rst_n low");
    rst_n = 1'b1;
    #(3 * TCLK);
    check_off("en low");

    // normal sequences over several targets
    for (int t = 0; t < 6; t++) begin
      target = targets[t];
      run_sequence($sformatf("target %h", target));
      expect_result($sformatf("target %h", target), target, 1'b0);
      // done is held while en stays high
      #(5 * TCLK);
      check(done && code == target, $sformatf("target %h: DONE holds", target));
      drop_en();
      check_off($sformatf("target %h: after en fell", target));
    end

    // R8: cmp stuck at 0 (every bit kept) and at 1 (every bit cleared)
    cmp_mode = 1;
    run_sequence("cmp stuck 0");
    expect_result("cmp stuck 0", 8'hFF, 1'b1);
    drop_en();
    cmp_mode = 2;
    run_sequence("cmp stuck 1");
    expect_result("cmp stuck 1", 8'h00, 1'b1);
    drop_en();
    cmp_mode = 0;

    // en falling mid-SAR: OFF at once (before the next clock edge), then a clean restart
    target = 8'h3C;
    @(negedge clk);
    #(TCLK / 4);
    en = 1'b1;
    repeat (30) @(posedge clk);  // inside SAR (SAR spans edges 23..39)
    #(TCLK / 4);
    check(!rst_pr && rst_ro && !done, "mid-SAR: in SAR before en falls");
    en = 1'b0;
    #10;
    check_off("en fell mid-SAR, 10 ns later");
    #(2 * TCLK);
    check_off("en fell mid-SAR, 2 cycles later");
    run_sequence("restart after en");
    expect_result("restart after en", 8'h3C, 1'b0);

    // rst_n low mid-SAR with en high: OFF at once; on release the sequence restarts
    target = 8'hC3;
    drop_en();
    @(negedge clk);
    #(TCLK / 4);
    en = 1'b1;
    repeat (28) @(posedge clk);
    #(TCLK / 3);
    rst_n = 1'b0;
    #10;
    check_off("rst_n low mid-SAR, 10 ns later");
    #(2 * TCLK);
    check_off("rst_n low mid-SAR, 2 cycles later");
    // release rst_n, en still high: counts as the start of a new sequence
    en = 1'b0;
    rst_n = 1'b1;
    run_sequence("restart after rst_n");
    expect_result("restart after rst_n", 8'hC3, 1'b0);

    // the closing line; tb/run.sh exits non-zero unless it reads 0 failed
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  // watchdog
  initial begin
    #(2000 * TCLK);
    $display("FAIL: watchdog");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish(0);
  end

endmodule
