// rrbuf_trim testbench

`timescale 1ns / 1ps

module tb_rrbuf_trim;

  parameter int PRE_CLK = 5;
  parameter int WAIT    = 30;

  localparam real TCLK       = 1000.0;  // 1 MHz tester clock, ns
  localparam int  BIT_CLK    = PRE_CLK + WAIT + 2;
  localparam int  SEARCH_CLK = 3 + 6 * BIT_CLK;  // first edge after test rises to the edge that raises done
  localparam int  REFUSE_CLK = 3;                // the same for tsel = 11
  localparam logic [11:0] MID = {6'd32, 6'd32};

  logic        clk = 1'b0;
  logic        clk_en = 1'b1;
  logic        rst_n;  // X until the first statement drives it low: the X -> 0 edge asserts the reset
  logic        test = 1'b0;
  logic [1:0]  tsel = 2'b00;
  logic        cmp;
  logic [11:0] trim_in = 12'd0;
  logic [11:0] code, fuse;
  logic        pre, done, range_err;
  logic [26:0] outs;  // every output in one vector: Icarus 13 reads $isunknown of a concatenation as 1
  assign outs = {range_err, done, fuse, pre, code};

  rrbuf_trim #(
      .PRE_CLK(PRE_CLK),
      .WAIT   (WAIT)
  ) dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .test     (test),
      .tsel     (tsel),
      .cmp      (cmp),
      .trim_in  (trim_in),
      .code     (code),
      .pre      (pre),
      .fuse     (fuse),
      .done     (done),
      .range_err(range_err)
  );

  always #(TCLK / 2.0) if (clk_en) clk = ~clk;

  // ---------------------------------------------------------------- comparator model
  // Each DAC's weight stands for its pair's share at the tester's common mode: 0 and 1 at the ends.
  int  cmp_mode = 0;  // 0 model, 1 stuck at 0, 2 stuck at 1
  real offset = 0.0;  // LSB
  real weight_n = 0.5;
  real weight_p = 0.5;
  logic valid = 1'b0;
  logic decision;

  // The window opens WAIT - 0.5 clocks after pre falls, for one clock. A rise of pre cancels a pending window:
  // the X -> 0 of pre at time 0 and its fall at an asynchronous reset start the block too, and without the
  // cancel it would still be waiting when the first real pre fall comes (seen with PRE_CLK = 5).
  always @(negedge pre) begin : cmp_window
    valid = 1'b0;
    #((WAIT - 0.5) * TCLK) valid = 1'b1;
    #(TCLK) valid = 1'b0;
  end
  always @(posedge pre) begin
    disable cmp_window;
    valid = 1'b0;
  end

  logic [5:0] code_n, code_p;
  assign code_n = code[11:6];
  assign code_p = code[5:0];
  always_comb decision = (offset + weight_n * ($itor(code_n) - 32.0) + weight_p * ($itor(code_p) - 32.0) - 0.5) > 0.0;

  always_comb begin
    case (cmp_mode)
      1:       cmp = 1'b0;
      2:       cmp = test;
      default: cmp = test & (valid ? decision : ~decision);
    endcase
  end

  // ---------------------------------------------------------------- bookkeeping
  int failures = 0;
  int checks   = 0;
  logic reset_seen = 1'b0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s", $realtime, what);
    end
  endtask

  // No unknown output from the first reset on.
  always @(negedge clk) begin
    if (reset_seen && $isunknown(outs)) begin
      failures++;
      $display("FAIL %0t: unknown output code=%b pre=%b fuse=%b done=%b range_err=%b", $realtime, code, pre, fuse,
               done, range_err);
    end
  end

  // Pre pulses: count them and check each lasts PRE_CLK clocks (while pre_check is on: not across aborts).
  int  pre_pulses = 0;
  int  pre_bad = 0;
  logic pre_check = 1'b0;
  realtime t_pre_rise = 0;
  always @(posedge pre) begin
    pre_pulses++;
    t_pre_rise = $realtime;
  end
  always @(negedge pre) begin
    if (pre_check && ($realtime - t_pre_rise) != PRE_CLK * TCLK) begin
      pre_bad++;
      $display("FAIL %0t: pre pulse of %0.1f ns, expected %0.1f", $realtime, $realtime - t_pre_rise,
               PRE_CLK * TCLK);
    end
  end

  function automatic logic [5:0] rounded(input real off);
    real c;
    c = $floor(32.5 - off);
    if (c < 0.0) c = 0.0;
    if (c > 63.0) c = 63.0;
    return 6'($rtoi(c));
  endfunction

  // The code a search leaves: the searched half from the search, the other from the fuse word at the start
  function automatic logic [11:0] expected_code(input logic [1:0] mode, input logic [5:0] found,
                                                input logic [11:0] word);
    case (mode)
      2'b00:   return {found, found};
      2'b01:   return {word[11:6] ^ 6'd32, found};
      2'b10:   return {found, word[5:0] ^ 6'd32};
      default: return word ^ MID;
    endcase
  endfunction

  // Drive a stimulus change away from the clock edges.
  task automatic at_quiet();
    @(negedge clk);
    #(TCLK / 4.0);
  endtask

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
    #(TCLK / 4.0);
  endtask

  // One search from test low in mode MODE with fuse word WORD at the start: sets the comparator, raises test,
  // checks the cycle count, pre pulses, result and hold, then lowers test and checks the return to normal mode.
  // NEW_TSEL, when it differs from MODE, is applied a bit into the search and must not change it.
  task automatic search(input real off, input int mode_cmp, input logic [1:0] mode, input logic [11:0] word,
                        input logic [5:0] want, input logic want_err, input string name,
                        input logic [1:0] new_tsel = 2'bxx);
    int n;
    logic [11:0] want_code, held_code;
    bit refused;
    refused   = (mode == 2'b11);
    want_code = expected_code(mode, want, word);
    check(!test, {name, ": test low before the search"});
    offset   = off;
    cmp_mode = mode_cmp;
    tsel     = mode;
    trim_in  = word;
    clocks(5);
    pre_pulses = 0;
    pre_bad    = 0;
    pre_check  = 1'b1;
    test = 1'b1;
    // Count edges from the first one after test rises to the one that raises done.
    n = 0;
    while (!done && n < 2 * SEARCH_CLK) begin
      @(posedge clk);
      n++;
      #1;
      // After the start, neither trim_in nor tsel may matter until the next search.
      if (n > REFUSE_CLK) begin
        trim_in = 12'($urandom);
        if (!$isunknown(new_tsel) && n == REFUSE_CLK + BIT_CLK + 2) tsel = new_tsel;
      end
    end
    check(done, {name, ": done rose"});
    check(n == (refused ? REFUSE_CLK : SEARCH_CLK),
          $sformatf("%s: %0d clocks, expected %0d", name, n, refused ? REFUSE_CLK : SEARCH_CLK));
    check(pre_pulses == (refused ? 0 : 6), $sformatf("%s: %0d pre pulses, expected %0d", name, pre_pulses,
                                                      refused ? 0 : 6));
    check(pre_bad == 0, {name, ": pre pulse length"});
    pre_check = 1'b0;
    check(!pre, {name, ": pre low with done"});
    check(code == want_code, $sformatf("%s: offset %0.2f LSB tsel %b code {%0d, %0d}, expected {%0d, %0d}", name,
                                       off, mode, code[11:6], code[5:0], want_code[11:6], want_code[5:0]));
    check(fuse == (code ^ MID), $sformatf("%s: fuse {%0d, %0d}, expected code ^ {32, 32}", name, fuse[11:6],
                                          fuse[5:0]));
    check(range_err == want_err, $sformatf("%s: range_err %0b, expected %0b", name, range_err, want_err));
    // Hold until test falls, with trim_in and tsel moving.
    held_code = code;
    repeat (20) begin
      clocks(1);
      trim_in = 12'($urandom);
      tsel    = 2'($urandom);
    end
    check(done && code == held_code && fuse == (held_code ^ MID) && !pre && range_err == want_err,
          {name, ": result held"});
    // Back to normal mode: code follows trim_in ^ {32, 32} at once, done and range_err clear within 3 clocks.
    at_quiet();
    trim_in = 12'd5;
    test = 1'b0;
    #1;
    check(code == (12'd5 ^ MID), {name, ": code = trim_in ^ {32, 32} at once when test falls"});
    clocks(3);
    check(!done && !range_err && !pre, {name, ": done, range_err and pre cleared after test falls"});
    trim_in = 12'd0;
    tsel    = 2'b00;
  endtask

  // Set the comparator's weights for a search at one end of the input range or in between
  task automatic weights(input real n, input real p);
    weight_n = n;
    weight_p = p;
  endtask

  // ---------------------------------------------------------------- the cases
  real offs[$];
  int  n_search;

  initial begin
    cmp_mode = 0;
    n_search = 0;
    $timeformat(-9, 0, " ns", 0);

    // Reset: asserted at time 0 with defined inputs; outputs known at once, before any clock edge.
    rst_n = 1'b0;
    #1;
    reset_seen = 1'b1;
    check(!$isunknown(outs), "outputs known in reset at time 0");
    check(code == MID && !pre && !done && !range_err, "reset state: code {32, 32}, pre, done, range_err low");
    clocks(4);
    rst_n = 1'b1;
    clocks(4);
    check(!$isunknown(outs), "outputs known after reset");

    // Normal mode: code = trim_in ^ {32, 32} for every word, combinational, whatever tsel is.
    $display("normal mode, 4096 words");
    for (int w = 0; w < 4096; w++) begin
      trim_in = 12'(w);
      tsel    = 2'(w);
      #10;
      check(code == (12'(w) ^ MID), $sformatf("normal mode trim_in %0d code %0d", w, code));
      check(!pre && !done, "normal mode: pre and done low");
    end
    trim_in = 12'd0;
    tsel    = 2'b00;

    // Known answers at x.3 and x.7 LSB, both signs, in each searching mode
    $display("known answers in modes 00, 01 and 10");
    offs = '{3.3, 3.7, -3.3, -3.7, 7.7, -7.7, 0.3, -0.3, 0.7, -0.7, 15.3, -15.7, 29.7, -29.3};
    foreach (offs[k]) begin
      weights(0.5, 0.5);
      search(offs[k], 0, 2'b00, 12'd0, rounded(offs[k]), 1'b0, $sformatf("tsel 00, known answer %0.1f", offs[k]));
      weights(0.0, 1.0);
      search(offs[k], 0, 2'b01, 12'(k * 291), rounded(offs[k]), 1'b0,
             $sformatf("tsel 01, known answer %0.1f", offs[k]));
      weights(1.0, 0.0);
      search(offs[k], 0, 2'b10, 12'(k * 173 + 5), rounded(offs[k]), 1'b0,
             $sformatf("tsel 10, known answer %0.1f", offs[k]));
      n_search += 3;
    end

    // Mode 00 with unequal shares: one code serves both DACs
    weights(0.3, 0.7);
    search(-6.3, 0, 2'b00, 12'd0, rounded(-6.3), 1'b0, "tsel 00, shares 0.3 and 0.7");
    n_search++;

    // Every code from both sides in mode 00: residual -0.3 and +0.3 LSB
    $display("every code from both sides, tsel 00");
    weights(0.5, 0.5);
    for (int c = 0; c < 64; c++) begin
      search(32.0 - c - 0.3, 0, 2'b00, 12'd0, 6'(c), (c == 0) || (c == 63), $sformatf("code %0d from below", c));
      search(32.0 - c + 0.3, 0, 2'b00, 12'd0, 6'(c), (c == 0) || (c == 63), $sformatf("code %0d from above", c));
      n_search += 2;
    end

    // Codes 0 and 63 on each DAC, the other DAC's fuse bits at 0 and at 63
    $display("codes 0 and 63 on each DAC");
    weights(0.0, 1.0);
    search(31.7, 0, 2'b01, {6'd0, 6'd17}, 6'd0, 1'b1, "tsel 01, code 0 on DAC_P");
    search(-31.3, 0, 2'b01, {6'd63, 6'd17}, 6'd63, 1'b1, "tsel 01, code 63 on DAC_P");
    weights(1.0, 0.0);
    search(31.7, 0, 2'b10, {6'd17, 6'd63}, 6'd0, 1'b1, "tsel 10, code 0 on DAC_N");
    search(-31.3, 0, 2'b10, {6'd17, 6'd0}, 6'd63, 1'b1, "tsel 10, code 63 on DAC_N");
    n_search += 4;

    // Beyond the span and stuck comparators, in each searching mode
    $display("beyond the span and stuck comparators");
    weights(0.5, 0.5);
    search(40.0, 0, 2'b00, 12'd0, 6'd0, 1'b1, "offset +40 LSB beyond the span");
    search(-40.0, 0, 2'b00, 12'd0, 6'd63, 1'b1, "offset -40 LSB beyond the span");
    search(0.0, 1, 2'b00, 12'd0, 6'd63, 1'b1, "cmp stuck at 0");
    search(0.0, 2, 2'b00, 12'd0, 6'd0, 1'b1, "cmp stuck at 1");
    search(0.0, 1, 2'b01, 12'd2600, 6'd63, 1'b1, "tsel 01, cmp stuck at 0");
    search(0.0, 2, 2'b10, 12'd2600, 6'd0, 1'b1, "tsel 10, cmp stuck at 1");
    n_search += 6;

    // Refused mode: done and range_err at the start, no pre, the fuse word kept on both DACs and in fuse
    $display("tsel 11 refused");
    search(3.3, 0, 2'b11, 12'd0, 6'd0, 1'b1, "tsel 11 with an unblown fuse word");
    search(3.3, 0, 2'b11, {6'd45, 6'd18}, 6'd0, 1'b1, "tsel 11 with fuse word {45, 18}");
    n_search += 2;

    // A change of tsel in mid-search waits for the next search
    $display("tsel changed in mid-search");
    weights(0.0, 1.0);
    search(-7.7, 0, 2'b01, {6'd5, 6'd0}, rounded(-7.7), 1'b0, "tsel 01 changed to 10 in bit 4", 2'b10);
    weights(1.0, 0.0);
    search(5.7, 0, 2'b10, {6'd0, 6'd9}, rounded(5.7), 1'b0, "tsel 10 changed to 11 in bit 4", 2'b11);
    weights(0.5, 0.5);
    search(2.3, 0, 2'b00, 12'd0, rounded(2.3), 1'b0, "tsel 00 changed to 01 in bit 4", 2'b01);
    n_search += 3;
    // The next search takes the new tsel: set before test rises, then a search in mode 10
    weights(1.0, 0.0);
    search(-3.7, 0, 2'b10, {6'd0, 6'd9}, rounded(-3.7), 1'b0, "tsel 10 in the search after a change");
    n_search++;

    // Re-entry: the same part searched twice in a row gives the same code; a new offset a new code.
    weights(0.5, 0.5);
    search(-5.3, 0, 2'b00, 12'd0, 6'd37, 1'b0, "re-entry first");
    search(-5.3, 0, 2'b00, 12'd0, 6'd37, 1'b0, "re-entry second");
    search(9.7, 0, 2'b00, 12'd0, 6'd22, 1'b0, "re-entry new offset");
    n_search += 3;

    // Test dropped mid-search, once in a pre phase and once in a wait phase: abort, done stays low, pre falls,
    // and a later search starts from code 32 and is correct.
    for (int a = 0; a < 2; a++) begin
      offset   = 12.3;
      cmp_mode = 0;
      weights(0.0, 1.0);
      tsel = 2'b01;
      trim_in = {6'd7, 6'd0};
      clocks(5);
      test = 1'b1;
      // bit 5 and half of bit 4: into bit 4's pre phase (a = 0) or wait phase (a = 1).
      clocks(3 + BIT_CLK + (a == 0 ? PRE_CLK / 2 : PRE_CLK + WAIT / 2));
      check(a == 0 ? pre : !pre, $sformatf("abort %0d: in the intended phase", a));
      test = 1'b0;
      #1;
      check(code == (trim_in ^ MID), $sformatf("abort %0d: code = trim_in ^ {32, 32} at once", a));
      clocks(3);
      check(!pre && !done && !range_err, $sformatf("abort %0d: pre, done, range_err low", a));
      clocks(2 * SEARCH_CLK);
      check(!pre && !done, $sformatf("abort %0d: no search while test is low", a));
      weights(1.0, 0.0);
      search(-12.7, 0, 2'b10, {6'd0, 6'd3}, rounded(-12.7), 1'b0, $sformatf("after abort %0d", a));
      n_search++;
    end

    // Asynchronous reset in mid-search with the clock stopped: every output clears at once. Test stays high
    // through reset, so a search starts as reset releases, in the mode that tsel then gives.
    offset   = -20.3;
    cmp_mode = 0;
    weights(0.0, 1.0);
    tsel = 2'b01;
    trim_in = {6'd11, 6'd0};
    at_quiet();
    test = 1'b1;
    clocks(3 + 2 * BIT_CLK + 5);
    @(negedge clk);
    clk_en = 1'b0;  // clock held low
    #(TCLK);
    rst_n = 1'b0;
    #10;
    check(!$isunknown(outs), "async reset: outputs known");
    check(!pre && !done && !range_err && code == 12'd0 && fuse == MID,
          $sformatf("async reset with no clock: pre %0b done %0b code %0d fuse %0d", pre, done, code, fuse));
    #(3 * TCLK);
    clk_en = 1'b1;
    clocks(3);
    pre_pulses = 0;
    rst_n = 1'b1;
    begin : wait_done
      int n;
      n = 0;
      while (!done && n < 2 * SEARCH_CLK + 10) begin
        @(posedge clk);
        n++;
        #1;
      end
      // two reset-synchroniser clocks, then the test synchroniser and start
      check(n == SEARCH_CLK + 2, $sformatf("search from reset release: %0d clocks, expected %0d", n,
                                           SEARCH_CLK + 2));
    end
    #1;
    check(done && code == {6'd11 ^ 6'd32, rounded(-20.3)} && !range_err && pre_pulses == 6,
          $sformatf("search with test high at reset release: code {%0d, %0d} expected {%0d, %0d}", code[11:6],
                    code[5:0], 6'd11 ^ 6'd32, rounded(-20.3)));
    n_search++;
    at_quiet();
    test = 1'b0;
    clocks(4);

    $display("tb_rrbuf_trim PRE_CLK=%0d WAIT=%0d: %0d searches, %0d clocks a search (%0.1f us at 1 MHz)", PRE_CLK,
             WAIT, n_search, SEARCH_CLK, SEARCH_CLK * TCLK / 1000.0);
    $display("tb_rrbuf_trim: %0d checks, %0d failures", checks, failures);
    if (failures != 0) begin
      $display("RTL TEST FAIL");
      $fatal(1, "tb_rrbuf_trim: %0d failures", failures);
    end
    $display("RTL TEST PASS");
    $finish(0);
  end

  // Watchdog: a hung engine is a failure, not a pass.
  initial begin
    #(400.0 * (SEARCH_CLK + 100) * TCLK);
    $display("RTL TEST FAIL: watchdog");
    $fatal(1, "tb_rrbuf_trim: watchdog");
  end

endmodule
