// Trim yield against the model

`timescale 1ns / 1ps

module yield_tb;

  parameter real VDD = 1.8;
  parameter int PRE_CLK = 5;
  parameter int WAIT = 30;
  parameter real CLOCK_NS = 1000.0;

  real inp = VDD / 2.0;
  real vos = 0.0;
  real out, offset, residual;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b0;
  logic cmp, pre, done, range_err, finished, range_seen;
  logic [11:0] code, fuse;
  logic [11:0] trim_in = 12'd0;
  int offsets, results, index, clocks, n;

  rrbuf_model #(.PARAMS("model.params")) buffer (
      .vdd(VDD), .inp(inp), .fb(out), .vos_n(vos), .vos_p(vos), .test(test), .pre(pre), .d(code), .out(out),
      .cmp(cmp)
  );

  rrbuf_trim #(.PRE_CLK(PRE_CLK), .WAIT(WAIT)) engine (
      .clk(clk), .rst_n(rst_n), .test(test), .tsel(2'b00), .cmp(cmp), .trim_in(trim_in), .code(code), .pre(pre),
      .fuse(fuse), .done(done), .range_err(range_err)
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  initial begin
    offsets = $fopen("offsets.txt", "r");
    if (offsets == 0) $fatal(1, "yield_tb: cannot open offsets.txt");
    results = $fopen("results.txt", "w");
    $fdisplay(results, "index offset done code fuse range_err residual");

    // Release reset, then let the supply-side biases settle
    #(5.0 * CLOCK_NS);
    rst_n = 1'b1;
    #(25000.0);

    // Report the follower's offset at code 32 with no pair offset: the DACs' own half unit at mid-scale
    $display("zero_v = %.9e", out - inp);

    index = 0;
    while ($fscanf(offsets, "%g", offset) == 1) begin

      // Apply the die's offset with the fuse word unblown
      vos = offset;
      trim_in = 12'd0;
      #(10000.0);

      // Search: raise TEST and wait for done
      @(negedge clk);
      test = 1'b1;
      finished = 1'b0;
      for (clocks = 0; clocks < 300 && !finished; clocks++) begin
        @(negedge clk);
        finished = done;
      end

      // Blow the fuse word, leave test mode and measure the trimmed offset as a follower
      n = code[5:0];
      range_seen = range_err;
      trim_in = fuse;
      test = 1'b0;
      #(10000.0);
      residual = out - inp;
      $fdisplay(results, "%0d %.9e %0d %0d %0d %0d %.9e", index, offset, finished, n, trim_in[5:0], range_seen,
                residual);
      index++;
    end
    $fclose(offsets);
    $fclose(results);
    $display("yield_tb: %0d searches", index);
    $finish;
  end

endmodule
