// rrbuf trim engine logic bench

`timescale 1ns / 1ps

module tb_rrbuf_logic;

  parameter int PRE_CLK = 5;
  parameter int WAIT    = 30;

  localparam real TCLK       = 1000.0;  // 1 MHz tester clock, ns
  localparam real JITTER     = 20.0;    // largest change of a half period, ns
  localparam real PIN_DELAY  = 2.0;     // engine to model and back, ns
  localparam int  BIT_CLK    = PRE_CLK + WAIT + 2;
  localparam int  SEARCH_CLK = 3 + 6 * BIT_CLK;
  localparam real VDD        = 1.8;
  localparam real SETTLE     = 30000.0;  // follower settling before a reading, ns
  localparam real TOL_LSB    = 0.15;     // follower error allowed beyond half an LSB

  // Tester and engine
  logic       clk = 1'b0;
  logic       rst_n;
  logic       test = 1'b0;
  logic [5:0] trim_in = 6'd0;
  logic       cmp;
  logic [5:0] code, fuse;
  logic       pre, done, range_err;

  rrbuf_trim #(
      .PRE_CLK(PRE_CLK),
      .WAIT   (WAIT)
  ) dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .test     (test),
      .cmp      (cmp),
      .trim_in  (trim_in),
      .code     (code),
      .pre      (pre),
      .fuse     (fuse),
      .done     (done),
      .range_err(range_err)
  );

  // Model, with FB tied to OUT
  real        vdd = VDD;
  real        vin = VDD / 2.0;
  real        vos = 0.0;
  real        out;
  logic [5:0] d_pin;
  logic       pre_pin, cmp_pin;
  logic       bench_drives_d = 1'b0;
  logic [5:0] bench_code = 6'd32;

  assign #(PIN_DELAY) d_pin = bench_drives_d ? bench_code : code;
  assign #(PIN_DELAY) pre_pin = pre;
  assign #(PIN_DELAY) cmp = cmp_pin;

  rrbuf_model model (
      .vdd (vdd),
      .inp (vin),
      .fb  (out),
      .vos (vos),
      .test(test),
      .pre (pre_pin),
      .d   (d_pin),
      .out (out),
      .cmp (cmp_pin)
  );

  // Tester clock: each half period moved by a fixed-seed jitter, so no input change lines up with an edge
  int seed = 7;
  initial begin
    forever begin
      #(TCLK / 2.0 + JITTER * $dist_uniform(seed, -1000, 1000) / 1000.0) clk = 1'b1;
      #(TCLK / 2.0 + JITTER * $dist_uniform(seed, -1000, 1000) / 1000.0) clk = 1'b0;
    end
  end

  // Bookkeeping
  int  failures = 0;
  int  checks = 0;
  int  searches = 0;
  real lsb = 0.0;
  real worst_err_lsb = 0.0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s (at %0.3f us)", what, $realtime / 1000.0);
    end
  endtask

  function automatic logic [5:0] rounded(input real off_lsb);
    real c;
    c = $floor(32.5 - off_lsb);
    if (c < 0.0) c = 0.0;
    if (c > 63.0) c = 63.0;
    return 6'($rtoi(c));
  endfunction

  // Move a stimulus away from the clock edges
  task automatic at_quiet();
    @(negedge clk);
    #(TCLK / 4.0);
  endtask

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
    #(TCLK / 4.0);
  endtask

  // Read OUT once it has settled: two readings 5 us apart must agree within 1 uV
  task automatic settled_out(input string name, output real v);
    real first;
    #(SETTLE - 5000.0);
    first = out;
    #(5000.0);
    v = out;
    check($abs(v - first) < 1e-6, $sformatf("%s: OUT still moving, %0.3f uV in 5 us", name, (v - first) * 1e6));
  endtask

  // Ask the model its LSB: follower at codes 16 and 48 on D, bypassing the engine, with no die offset
  task automatic model_lsb();
    real low, high;
    vos = 0.0;
    at_quiet();
    bench_drives_d = 1'b1;
    bench_code = 6'd16;
    settled_out("model LSB at code 16", low);
    bench_code = 6'd48;
    settled_out("model LSB at code 48", high);
    bench_drives_d = 1'b0;
    lsb = (high - low) / 32.0;
    if (!(lsb > 1e-5 && lsb < 1e-2)) begin
      $display("FAIL model LSB of %g V from OUT %0.6f V at code 16 and %0.6f V at code 48", lsb, low, high);
      $fatal(1, "tb_rrbuf_logic: the model's LSB can't be read");
    end
    $display("model LSB %0.4f mV (follower at codes 16 and 48)", lsb * 1e3);
  endtask

  // One search from test low, with TEST raised between clock edges; returns the code found
  task automatic search(input string name, input real off_lsb, input logic [5:0] want, input logic want_err,
                        output logic [5:0] found);
    int n;
    vos = off_lsb * lsb;
    check(!test && !done, {name, ": test and done low before the search"});
    clocks(5);
    #(TCLK * $dist_uniform(seed, 50, 450) / 1000.0);
    test = 1'b1;

    // Count edges from the first after test rises to the one that raises done
    n = 0;
    while (!done && n < 2 * SEARCH_CLK) begin
      @(posedge clk);
      n++;
      #1;
    end
    searches++;
    found = code;
    check(done, {name, ": done rose"});
    check(n == SEARCH_CLK, $sformatf("%s: %0d clocks, expected %0d", name, n, SEARCH_CLK));
    check(code == want, $sformatf("%s: offset %0.1f LSB gave code %0d, expected %0d", name, off_lsb, code, want));
    check(fuse == (code ^ 6'd32), $sformatf("%s: fuse %0d, expected code ^ 32 = %0d", name, fuse, code ^ 6'd32));
    check(range_err == want_err, $sformatf("%s: range_err %0b, expected %0b", name, range_err, want_err));
    check(!pre, {name, ": pre low with done"});

    // Hold the result until test falls
    clocks(10);
    check(done && code == found && fuse == (found ^ 6'd32), {name, ": result held"});

    // Return to normal mode
    at_quiet();
    test = 1'b0;
    #1;
    check(code == (trim_in ^ 6'd32), {name, ": code = trim_in ^ 32 as test falls"});
    clocks(3);
    check(!done && !range_err && !pre, {name, ": done, range_err and pre low after test falls"});
  endtask

  // Feed the fuse word back with test low: the code returns and the follower is trimmed
  task automatic round_trip(input string name, input logic [5:0] found);
    real err_lsb, v;
    at_quiet();
    trim_in = found ^ 6'd32;
    #1;
    check(code == found, $sformatf("%s: fuse word %0d as trim_in gives code %0d, expected %0d", name, trim_in,
                                   code, found));
    settled_out(name, v);
    err_lsb = (v - vin) / lsb;
    if ($abs(err_lsb) > worst_err_lsb) worst_err_lsb = $abs(err_lsb);
    check($abs(err_lsb) <= 0.5 + TOL_LSB, $sformatf("%s: trimmed follower error %0.3f LSB, allowed %0.2f", name,
                                                   err_lsb, 0.5 + TOL_LSB));
    trim_in = 6'd0;
  endtask

  // Drop test partway into bit 4 (in its preset or its wait), then search again
  task automatic abort(input string name, input bit in_wait, input real off_lsb);
    logic [5:0] found;
    vos = 12.3 * lsb;
    clocks(5);
    #(TCLK * $dist_uniform(seed, 50, 450) / 1000.0);
    test = 1'b1;
    clocks(3 + BIT_CLK + (in_wait ? PRE_CLK + WAIT / 2 : PRE_CLK / 2));
    check(in_wait ? !pre : pre, {name, ": test dropped in the intended phase"});
    #(TCLK * $dist_uniform(seed, 0, 400) / 1000.0);
    test = 1'b0;
    #1;
    check(code == (trim_in ^ 6'd32), {name, ": code = trim_in ^ 32 as test falls"});
    clocks(3);
    check(!pre && !done && !range_err, {name, ": pre, done and range_err low"});
    clocks(SEARCH_CLK);
    check(!pre && !done && code == (trim_in ^ 6'd32), {name, ": no search while test is low"});
    search({name, ", next search"}, off_lsb, rounded(off_lsb), 1'b0, found);
  endtask

  // Cases
  real        known[$];
  logic [5:0] found, again;

  initial begin
    $display("reset");
    rst_n = 1'b0;
    clocks(4);
    rst_n = 1'b1;
    clocks(4);

    model_lsb();

    $display("known answers at x.3 and x.7 LSB, each with its fuse word fed back");
    known = '{0.3, -0.3, 0.7, -0.7, 5.3, -5.3, 5.7, -5.7, 17.7, -17.7, 30.3, -30.3};
    foreach (known[k]) begin
      string name;
      name = $sformatf("offset %+0.1f LSB", known[k]);
      search(name, known[k], rounded(known[k]), 1'b0, found);
      round_trip({name, ", round trip"}, found);
    end

    $display("offsets beyond the span");
    search("offset +40 LSB", 40.0, 6'd0, 1'b1, found);
    search("offset -40 LSB", -40.0, 6'd63, 1'b1, found);

    $display("cmp stuck at 0 and at 1");
    force dut.cmp = 1'b0;
    search("cmp stuck at 0", 0.3, 6'd63, 1'b1, found);
    force dut.cmp = 1'b1;
    search("cmp stuck at 1", 0.3, 6'd0, 1'b1, found);
    release dut.cmp;

    $display("test dropped during a preset and during a wait");
    abort("test dropped in a preset", 1'b0, -12.7);
    abort("test dropped in a wait", 1'b1, 9.3);

    $display("re-entry");
    search("re-entry, first search", -5.3, rounded(-5.3), 1'b0, found);
    search("re-entry, second search", -5.3, rounded(-5.3), 1'b0, again);
    check(again == found, $sformatf("re-entry: second code %0d, first %0d", again, found));

    $display("tb_rrbuf_logic PRE_CLK=%0d WAIT=%0d: %0d searches, %0d checks, model LSB %0.4f mV", PRE_CLK, WAIT,
             searches, checks, lsb * 1e3);
    $display("worst trimmed follower error %0.3f LSB", worst_err_lsb);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // Watchdog: a bench that hangs gives no figure
  initial begin
    #(60.0 * (SEARCH_CLK + 100) * TCLK);
    $fatal(1, "tb_rrbuf_logic: watchdog");
  end

endmodule
