// rrbuf trim engine reset test

`timescale 1ns / 1ps

module tb_rrbuf_reset;

  parameter int PRE_CLK = 5;
  parameter int WAIT    = 30;

  localparam real TCLK       = 1000.0;  // 1 MHz tester clock, ns
  localparam int  SEARCH_CLK = 3 + 6 * (PRE_CLK + WAIT + 2);
  localparam real SAMPLE     = 50.0;    // output check interval, ns

  // Inputs start unknown; each sequence drives only what a tester or the analog side would
  logic        clk;
  logic        clk_run = 1'b0;
  logic        rst_n;
  logic        test = 1'b0;
  logic [1:0]  tsel;
  logic        cmp;
  logic [11:0] trim_in;
  logic [11:0] code, fuse;
  logic        pre, done, range_err;

  // Every output bit in one vector: Icarus 13 reads $isunknown of a concatenation as 1, so bits are tested singly
  logic [26:0] outs;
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

  always #(TCLK / 2.0) if (clk_run) clk = ~clk;

  // Output checks: from the assertion of reset to the end of each sequence, every SAMPLE ns and at every change
  string       sequence_name = "";
  logic        watching = 1'b0;
  logic [26:0] seen = '0;
  int          unknowns = 0;
  int          sequences = 0;

  function automatic string bit_name(input int i);
    if (i < 12) return $sformatf("code[%0d]", i);
    if (i == 12) return "pre";
    if (i < 25) return $sformatf("fuse[%0d]", i - 13);
    if (i == 25) return "done";
    return "range_err";
  endfunction

  task automatic check_outputs();
    for (int i = 0; i < 27; i++) begin
      if (watching && outs[i] !== 1'b0 && outs[i] !== 1'b1 && !seen[i]) begin
        seen[i] = 1'b1;
        unknowns++;
        $display("FAIL %s: %s is %b at %0.3f us", sequence_name, bit_name(i), outs[i], $realtime / 1000.0);
      end
    end
  endtask

  always #(SAMPLE) check_outputs();
  always @(outs) #0 check_outputs();

  task automatic begin_sequence(input string name);
    sequence_name = name;
    seen = '0;
    sequences++;
    $display("sequence %0d: %s", sequences, name);
  endtask

  // Assert reset away from the clock edges, then watch the outputs from 1 ns on
  task automatic assert_reset();
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    check_outputs();
  endtask

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
    #(TCLK / 4.0);
  endtask

  task automatic end_sequence();
    check_outputs();
    watching = 1'b0;
  endtask

  // Stand-in comparator: known once the search runs, answers 1 on the upper half of the codes
  logic cmp_live = 1'b0;
  always @* if (cmp_live) cmp = test & code[5];

  initial begin
    // Power-up with the clock undriven
    begin_sequence("power-up with test low, clock undriven in reset, then running at release, tsel unknown");
    trim_in = 12'd0;
    #10;
    assert_reset();
    #(3 * TCLK);
    clk = 1'b0;
    clk_run = 1'b1;
    clocks(5);
    #(TCLK / 3.0);
    rst_n = 1'b1;
    clocks(20);
    end_sequence();

    // Test high through reset with the fuse word left unknown: a search starts at release
    begin_sequence("test high through reset, tsel 00, trim_in unknown, clock running at release");
    cmp = 1'bx;
    cmp_live = 1'b0;
    tsel = 2'b00;
    test = 1'b1;
    trim_in = 12'bx;
    clocks(2);
    assert_reset();
    clocks(4);
    rst_n = 1'b1;
    cmp_live = 1'b1;
    clocks(SEARCH_CLK + 10);
    if (!done) $display("note: no done after the search (outputs are still checked)");
    trim_in = 12'd0;
    #10;
    test = 1'b0;
    clocks(4);
    end_sequence();

    // Each pair mode and the refused one through reset, the fuse word known: it is read at the search's start
    for (int m = 1; m < 4; m++) begin
      begin_sequence($sformatf("test high through reset, tsel %b, clock running at release", 2'(m)));
      cmp = 1'bx;
      cmp_live = 1'b0;
      tsel = 2'(m);
      trim_in = 12'hA5C;
      test = 1'b1;
      clocks(2);
      assert_reset();
      clocks(4);
      rst_n = 1'b1;
      cmp_live = 1'b1;
      clocks(SEARCH_CLK + 10);
      if (!done) $display("note: no done after the search (outputs are still checked)");
      test = 1'b0;
      tsel = 2'bx;
      clocks(4);
      end_sequence();
    end

    // Clock stopped low across release
    begin_sequence("test low, clock stopped low at release, tsel unknown");
    cmp_live = 1'b0;
    cmp = 1'bx;
    clocks(2);
    @(negedge clk);
    clk_run = 1'b0;
    #(TCLK);
    assert_reset();
    #(3 * TCLK);
    rst_n = 1'b1;
    #(10 * TCLK);
    clk_run = 1'b1;
    clocks(20);
    end_sequence();

    // Clock stopped high across release, test high
    begin_sequence("test high, tsel 00, clock stopped high at release, trim_in unknown");
    cmp_live = 1'b0;
    cmp = 1'bx;
    @(posedge clk);
    clk_run = 1'b0;
    #(TCLK / 4.0);
    tsel = 2'b00;
    test = 1'b1;
    trim_in = 12'bx;
    assert_reset();
    #(3 * TCLK);
    rst_n = 1'b1;
    cmp_live = 1'b1;
    #(10 * TCLK);
    clk = 1'b0;
    clk_run = 1'b1;
    clocks(SEARCH_CLK + 10);
    trim_in = 12'd0;
    #10;
    test = 1'b0;
    clocks(4);
    end_sequence();

    // Reset in mid-search, test held high
    begin_sequence("reset in mid-search with test high, tsel 01, clock running");
    cmp_live = 1'b1;
    tsel = 2'b01;
    test = 1'b1;
    clocks(100);
    #(TCLK / 7.0);
    assert_reset();
    clocks(3);
    rst_n = 1'b1;
    clocks(SEARCH_CLK + 10);
    test = 1'b0;
    clocks(4);
    end_sequence();

    // A reset pulse shorter than a clock period
    begin_sequence("reset pulse of 100 ns between clock edges, test low");
    clocks(2);
    assert_reset();
    #(99);
    rst_n = 1'b1;
    clocks(20);
    end_sequence();

    // Release on a rising clock edge: the synchroniser may take either value
    begin_sequence("reset released on a rising clock edge, test low");
    clocks(2);
    assert_reset();
    @(posedge clk);
    rst_n = 1'b1;
    clocks(20);
    end_sequence();

    $display("tb_rrbuf_reset PRE_CLK=%0d WAIT=%0d: %0d sequences", PRE_CLK, WAIT, sequences);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

  // Watchdog: a test that hangs gives no figure
  initial begin
    #(20.0 * (SEARCH_CLK + 100) * TCLK);
    $fatal(1, "tb_rrbuf_reset: watchdog");
  end

endmodule
