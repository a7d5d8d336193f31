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
  localparam int  REFUSE_CLK = 3;
  localparam real VDD        = 1.8;
  localparam real LOW_CM     = 0.2;      // the pair trims' inputs: DAC_P here, DAC_N at VDD - LOW_CM
  localparam real SETTLE     = 30000.0;  // follower settling before a reading, ns
  localparam real TOL_LSB    = 0.15;     // follower error allowed beyond half an LSB
  localparam logic [11:0] MID = {6'd32, 6'd32};

  // Tester and engine
  logic        clk = 1'b0;
  logic        rst_n;
  logic        test = 1'b0;
  logic [1:0]  tsel = 2'b00;
  logic [11:0] trim_in = 12'd0;
  logic        cmp;
  logic [11:0] code, fuse;
  logic        pre, done, range_err;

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

  // Model, with FB tied to OUT
  real         vdd = VDD;
  real         vin = VDD / 2.0;
  real         vos_n = 0.0;
  real         vos_p = 0.0;
  real         out;
  logic [11:0] d_pin;
  logic        pre_pin, cmp_pin;
  logic        bench_drives_d = 1'b0;
  logic [11:0] bench_code = MID;

  assign #(PIN_DELAY) d_pin = bench_drives_d ? bench_code : code;
  assign #(PIN_DELAY) pre_pin = pre;
  assign #(PIN_DELAY) cmp = cmp_pin;

  rrbuf_model model (
      .vdd  (vdd),
      .inp  (vin),
      .fb   (out),
      .vos_n(vos_n),
      .vos_p(vos_p),
      .test (test),
      .pre  (pre_pin),
      .d    (d_pin),
      .out  (out),
      .cmp  (cmp_pin)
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
  int  decisions = 0;
  real worst_err_lsb = 0.0;
  real lsb_both, lsb_p, lsb_n;  // the model's step at mid-supply (both DACs), DAC_P's at LOW_CM, DAC_N's at the top
  real zero_both, zero_p, zero_n;  // the follower's offset there at code 32 with no pair offset, in that step

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s (at %0.3f us)", what, $realtime / 1000.0);
    end
  endtask

  // Count the presets
  int pre_pulses = 0;
  always @(posedge pre) pre_pulses++;

  // Time each decision of the model's comparator: from PRE's fall to CMP leaving unknown
  realtime t_pre_fall = 0.0;
  real     slowest_us = 0.0;
  logic    deciding = 1'b0;
  always @(negedge pre_pin) begin
    t_pre_fall = $realtime;
    deciding = test;
  end
  always @(cmp_pin) begin
    if (deciding && !$isunknown(cmp_pin)) begin
      deciding = 1'b0;
      if (($realtime - t_pre_fall) / 1000.0 > slowest_us) slowest_us = ($realtime - t_pre_fall) / 1000.0;
    end
  end

  // Every decision must see a settled comparator: the model's CMP is unknown until OUT leaves its band
  always @(posedge clk) begin
    if (dut.state == 2'd2 && dut.cnt == dut.WAIT_LAST) begin
      decisions++;
      check(!$isunknown(dut.cmp_s), $sformatf("decision on bit %0d taken while CMP was undecided", dut.bitn));
    end
  end

  function automatic logic [5:0] rounded(input real off_lsb);
    real c;
    c = $floor(32.5 - off_lsb);
    if (c < 0.0) c = 0.0;
    if (c > 63.0) c = 63.0;
    return 6'($rtoi(c));
  endfunction

  // The code a search leaves: the searched half found, the other from the fuse word at the start
  function automatic logic [11:0] expected_code(input logic [1:0] mode, input logic [5:0] found,
                                                input logic [11:0] word);
    case (mode)
      2'b00:   return {found, found};
      2'b01:   return {word[11:6] ^ 6'd32, found};
      2'b10:   return {found, word[5:0] ^ 6'd32};
      default: return word ^ MID;
    endcase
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

  // Ask the model its step at input LEVEL: follower at codes 16 and 48 on the DACs in MASK (bit 1 DAC_N, bit 0
  // DAC_P), the other at 32, driven on D past the engine, with no pair offset. ZERO is the follower's offset at
  // code 32 in that step: the DACs' own half unit at mid-scale, which a search corrects with the pairs' offsets.
  task automatic model_lsb(input string name, input real level, input logic [1:0] mask, output real lsb,
                           output real zero);
    real low, high, mid;
    vos_n = 0.0;
    vos_p = 0.0;
    vin = level;
    at_quiet();
    bench_drives_d = 1'b1;
    bench_code = {mask[1] ? 6'd16 : 6'd32, mask[0] ? 6'd16 : 6'd32};
    settled_out({name, " at codes 16"}, low);
    bench_code = {mask[1] ? 6'd48 : 6'd32, mask[0] ? 6'd48 : 6'd32};
    settled_out({name, " at codes 48"}, high);
    bench_code = MID;
    settled_out({name, " at codes 32"}, mid);
    bench_drives_d = 1'b0;
    lsb = (high - low) / 32.0;
    if (!(lsb > 1e-5 && lsb < 1e-2)) begin
      $display("FAIL %s: step of %g V from OUT %0.6f V and %0.6f V", name, lsb, low, high);
      $fatal(1, "tb_rrbuf_logic: the model's step can't be read");
    end
    zero = (mid - level) / lsb;
    $display("%s: %0.4f mV at %0.2f V (follower at codes 16 and 48), offset at code 32 %0.3f of it", name,
             lsb * 1e3, level, zero);
  endtask

  // One search from test low in mode MODE at input LEVEL, fuse word WORD, pair offsets OFF_N and OFF_P (V);
  // NEW_TSEL, if known, is applied in bit 4 and must change nothing. Returns the code found.
  task automatic search(input string name, input logic [1:0] mode, input real level, input logic [11:0] word,
                        input real off_n, input real off_p, input logic [5:0] want, input logic want_err,
                        output logic [11:0] found, input logic [1:0] new_tsel = 2'bxx);
    int n;
    bit refused;
    logic [11:0] want_code;
    refused = (mode == 2'b11);
    want_code = expected_code(mode, want, word);
    vin = level;
    vos_n = off_n;
    vos_p = off_p;
    tsel = mode;
    trim_in = word;
    check(!test && !done, {name, ": test and done low before the search"});
    clocks(5);
    #(TCLK * $dist_uniform(seed, 50, 450) / 1000.0);
    test = 1'b1;

    // Count edges from the first after test rises to the one that raises done
    n = 0;
    pre_pulses = 0;
    while (!done && n < 2 * SEARCH_CLK) begin
      @(posedge clk);
      n++;
      #1;
      if (!$isunknown(new_tsel) && n == REFUSE_CLK + BIT_CLK + 2) tsel = new_tsel;
    end
    searches++;
    found = code;
    check(done, {name, ": done rose"});
    check(n == (refused ? REFUSE_CLK : SEARCH_CLK), $sformatf("%s: %0d clocks, expected %0d", name, n,
                                                             refused ? REFUSE_CLK : SEARCH_CLK));
    check(pre_pulses == (refused ? 0 : 6), $sformatf("%s: %0d pre pulses, expected %0d", name, pre_pulses,
                                                      refused ? 0 : 6));
    check(code == want_code, $sformatf("%s: code {%0d, %0d}, expected {%0d, %0d}", name, code[11:6], code[5:0],
                                       want_code[11:6], want_code[5:0]));
    check(fuse == (code ^ MID), $sformatf("%s: fuse {%0d, %0d}, expected code ^ {32, 32}", name, fuse[11:6],
                                          fuse[5:0]));
    check(range_err == want_err, $sformatf("%s: range_err %0b, expected %0b", name, range_err, want_err));
    check(!pre, {name, ": pre low with done"});

    // Hold the result until test falls
    clocks(10);
    check(done && code == found && fuse == (found ^ MID), {name, ": result held"});

    // Return to normal mode
    at_quiet();
    test = 1'b0;
    tsel = 2'b00;
    #1;
    check(code == (trim_in ^ MID), {name, ": code = trim_in ^ {32, 32} as test falls"});
    clocks(3);
    check(!done && !range_err && !pre, {name, ": done, range_err and pre low after test falls"});
  endtask

  // Feed the fuse word back with test low: the code returns and the follower at LEVEL is trimmed within half of
  // LSB and the tolerance
  task automatic round_trip(input string name, input logic [11:0] found, input real level, input real lsb);
    real err_lsb, v;
    at_quiet();
    trim_in = found ^ MID;
    vin = level;
    #1;
    check(code == found, $sformatf("%s: fuse word as trim_in gives code {%0d, %0d}, expected {%0d, %0d}", name,
                                   code[11:6], code[5:0], found[11:6], found[5:0]));
    settled_out(name, v);
    err_lsb = (v - vin) / lsb;
    if ($abs(err_lsb) > worst_err_lsb) worst_err_lsb = $abs(err_lsb);
    check($abs(err_lsb) <= 0.5 + TOL_LSB, $sformatf("%s: trimmed follower error %0.3f LSB at %0.2f V, allowed %0.2f",
                                                   name, err_lsb, level, 0.5 + TOL_LSB));
    trim_in = 12'd0;
  endtask

  // Drop test partway into bit 4 (in its preset or its wait), then search again
  task automatic abort(input string name, input logic [1:0] mode, input bit in_wait, input real off_lsb);
    logic [11:0] found;
    real level, lsb, zero;
    level = mode == 2'b01 ? LOW_CM : VDD / 2.0;
    lsb = mode == 2'b01 ? lsb_p : lsb_both;
    zero = mode == 2'b01 ? zero_p : zero_both;
    vin = level;
    vos_n = 12.3 * lsb;
    vos_p = 12.3 * lsb;
    tsel = mode;
    clocks(5);
    #(TCLK * $dist_uniform(seed, 50, 450) / 1000.0);
    test = 1'b1;
    clocks(3 + BIT_CLK + (in_wait ? PRE_CLK + WAIT / 2 : PRE_CLK / 2));
    check(in_wait ? !pre : pre, {name, ": test dropped in the intended phase"});
    #(TCLK * $dist_uniform(seed, 0, 400) / 1000.0);
    test = 1'b0;
    #1;
    check(code == (trim_in ^ MID), {name, ": code = trim_in ^ {32, 32} as test falls"});
    clocks(3);
    check(!pre && !done && !range_err, {name, ": pre, done and range_err low"});
    clocks(SEARCH_CLK);
    check(!pre && !done && code == (trim_in ^ MID), {name, ": no search while test is low"});
    search({name, ", next search"}, mode, level, 12'd0, off_lsb * lsb, off_lsb * lsb, rounded(off_lsb + zero),
           1'b0, found);
  endtask

  // Cases
  real         known[$];
  logic [11:0] found, again, word;
  real         top_cm;

  initial begin
    top_cm = VDD - LOW_CM;
    $display("reset");
    rst_n = 1'b0;
    clocks(4);
    rst_n = 1'b1;
    clocks(4);

    model_lsb("model step of both DACs", VDD / 2.0, 2'b11, lsb_both, zero_both);
    model_lsb("model step of DAC_P", LOW_CM, 2'b01, lsb_p, zero_p);
    model_lsb("model step of DAC_N", top_cm, 2'b10, lsb_n, zero_n);

    $display("tsel 00 at mid-supply: known answers at x.3 and x.7 LSB, a common offset of both pairs");
    known = '{0.3, -0.3, 0.7, -0.7, 5.3, -5.7, 17.7, -30.3};
    foreach (known[k]) begin
      string name;
      name = $sformatf("tsel 00, offset %+0.1f LSB", known[k]);
      search(name, 2'b00, VDD / 2.0, 12'd0, known[k] * lsb_both, known[k] * lsb_both,
             rounded(known[k] + zero_both), 1'b0, found);
      round_trip({name, ", round trip"}, found, VDD / 2.0, lsb_both);
    end

    $display("tsel 01 at %0.2f V: known answers on the P pair, the N pair's offset and DAC_N's fuse bits aside",
             LOW_CM);
    known = '{0.3, -0.7, 5.7, -5.3, 17.3, -29.7};
    foreach (known[k]) begin
      string name;
      name = $sformatf("tsel 01, P pair offset %+0.1f LSB", known[k]);
      word = {6'(k * 11 + 3), 6'd0};
      search(name, 2'b01, LOW_CM, word, 9.3 * lsb_n, known[k] * lsb_p, rounded(known[k] + zero_p), 1'b0, found);
      round_trip({name, ", round trip"}, found, LOW_CM, lsb_p);
    end

    $display("tsel 10 at %0.2f V: known answers on the N pair, the P pair's offset and DAC_P's fuse bits aside",
             top_cm);
    known = '{-0.3, 0.7, -5.7, 5.3, -17.3, 29.7};
    foreach (known[k]) begin
      string name;
      name = $sformatf("tsel 10, N pair offset %+0.1f LSB", known[k]);
      word = {6'd0, 6'(k * 7 + 1)};
      search(name, 2'b10, top_cm, word, known[k] * lsb_n, -9.3 * lsb_p, rounded(known[k] + zero_n), 1'b0, found);
      round_trip({name, ", round trip"}, found, top_cm, lsb_n);
    end

    $display("the two-search procedure: DAC_P at %0.2f V, then DAC_N at %0.2f V from the first fuse word",
             LOW_CM, top_cm);
    search("procedure, DAC_P", 2'b01, LOW_CM, 12'd0, -11.3 * lsb_n, 7.7 * lsb_p, rounded(7.7 + zero_p), 1'b0,
           found);
    search("procedure, DAC_N", 2'b10, top_cm, found ^ MID, -11.3 * lsb_n, 7.7 * lsb_p, rounded(-11.3 + zero_n),
           1'b0, again);
    check(again[5:0] == found[5:0], "procedure: DAC_N's search keeps DAC_P's code");
    round_trip("procedure, trimmed at the bottom", again, LOW_CM, lsb_p);
    round_trip("procedure, trimmed at the top", again, top_cm, lsb_n);

    $display("codes 0 and 63 on each DAC: pair offsets beyond the span");
    search("tsel 00, offset +40 LSB", 2'b00, VDD / 2.0, 12'd0, 40.0 * lsb_both, 40.0 * lsb_both, 6'd0, 1'b1, found);
    search("tsel 00, offset -40 LSB", 2'b00, VDD / 2.0, 12'd0, -40.0 * lsb_both, -40.0 * lsb_both, 6'd63, 1'b1,
           found);
    search("tsel 01, P pair +40 LSB", 2'b01, LOW_CM, {6'd5, 6'd0}, 0.0, 40.0 * lsb_p, 6'd0, 1'b1, found);
    search("tsel 01, P pair -40 LSB", 2'b01, LOW_CM, {6'd5, 6'd0}, 0.0, -40.0 * lsb_p, 6'd63, 1'b1, found);
    search("tsel 10, N pair +40 LSB", 2'b10, top_cm, {6'd0, 6'd5}, 40.0 * lsb_n, 0.0, 6'd0, 1'b1, found);
    search("tsel 10, N pair -40 LSB", 2'b10, top_cm, {6'd0, 6'd5}, -40.0 * lsb_n, 0.0, 6'd63, 1'b1, found);

    $display("cmp stuck at 0 and at 1");
    force dut.cmp = 1'b0;
    search("cmp stuck at 0", 2'b00, VDD / 2.0, 12'd0, 0.3 * lsb_both, 0.3 * lsb_both, 6'd63, 1'b1, found);
    force dut.cmp = 1'b1;
    search("cmp stuck at 1", 2'b00, VDD / 2.0, 12'd0, 0.3 * lsb_both, 0.3 * lsb_both, 6'd0, 1'b1, found);
    release dut.cmp;

    $display("tsel 11 refused, and tsel changed in mid-search");
    search("tsel 11", 2'b11, VDD / 2.0, {6'd45, 6'd18}, 0.0, 0.0, 6'd0, 1'b1, found);
    search("tsel 01 changed to 10 in bit 4", 2'b01, LOW_CM, {6'd9, 6'd0}, 0.0, -3.7 * lsb_p,
           rounded(-3.7 + zero_p), 1'b0, found, 2'b10);
    search("tsel 10 changed to 11 in bit 4", 2'b10, top_cm, {6'd0, 6'd9}, 3.3 * lsb_n, 0.0, rounded(3.3 + zero_n),
           1'b0, found, 2'b11);
    search("tsel 10 in the next search", 2'b10, top_cm, {6'd0, 6'd9}, -3.7 * lsb_n, 0.0, rounded(-3.7 + zero_n),
           1'b0, found);

    $display("test dropped during a preset and during a wait");
    abort("test dropped in a preset", 2'b00, 1'b0, -12.7);
    abort("test dropped in a wait", 2'b01, 1'b1, 9.3);

    $display("re-entry");
    search("re-entry, first search", 2'b00, VDD / 2.0, 12'd0, -5.3 * lsb_both, -5.3 * lsb_both,
           rounded(-5.3 + zero_both), 1'b0, found);
    search("re-entry, second search", 2'b00, VDD / 2.0, 12'd0, -5.3 * lsb_both, -5.3 * lsb_both,
           rounded(-5.3 + zero_both), 1'b0, again);
    check(again == found, $sformatf("re-entry: second code %0d, first %0d", again, found));

    $display("tb_rrbuf_logic PRE_CLK=%0d WAIT=%0d: %0d searches, %0d decisions, %0d checks", PRE_CLK, WAIT, searches,
             decisions, checks);
    $display("worst trimmed follower error %0.3f LSB, slowest model decision %0.3f us", worst_err_lsb, slowest_us);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // Watchdog: a bench that hangs gives no figure
  initial begin
    #(120.0 * (SEARCH_CLK + 100) * TCLK);
    $fatal(1, "tb_rrbuf_logic: watchdog");
  end

endmodule
