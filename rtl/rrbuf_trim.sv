// rrbuf SAR trim engine

`timescale 1ns / 1ps

module rrbuf_trim #(
    parameter int PRE_CLK = 5,  // clocks of pre (follower preset) before each decision
    parameter int WAIT    = 30   // clocks from pre's fall to the sampling of raw cmp
) (
    input  logic       clk,
    input  logic       rst_n,      // asynchronous assert, synchronised de-assert
    input  logic       test,       // TEST pin: 1 = trim search mode (same net as the analog TEST)
    input  logic       cmp,        // CMP from the analog test mux: 1 when OUT > INP (asynchronous)
    input  logic [5:0] trim_in,    // fuse word read in normal mode
    output logic [5:0] code,       // D[5:0] of the trim DAC, D5 the MSB
    output logic       pre,        // PRE: closes the follower loop before each decision
    output logic [5:0] fuse,       // word to blow: sar ^ 32
    output logic       done,       // search finished; code and fuse valid
    output logic       range_err   // final code at 0 or 63 (valid with done)
);

  // Parameter checks at elaboration (a bad value stops the build instead of giving a silent wrong search).
  if (PRE_CLK < 1) begin : g_bad_pre_clk
    $error("rrbuf_trim: PRE_CLK must be at least 1");
  end
  if (WAIT < 1) begin : g_bad_wait
    $error("rrbuf_trim: WAIT must be at least 1 (WAIT = 0 samples cmp while pre is still high)");
  end

  // Counter wide enough for both phases: PRE counts to PRE_CLK - 1, WAIT to WAIT + 1.
  localparam int MAXCNT = (PRE_CLK > WAIT + 2) ? PRE_CLK : WAIT + 2;
  localparam int CW     = $clog2(MAXCNT + 1);
  localparam logic [CW-1:0] PRE_LAST  = CW'(PRE_CLK - 1);
  localparam logic [CW-1:0] WAIT_LAST = CW'(WAIT + 1);  // + 2 synchroniser clocks, counted from 0

  typedef enum logic [1:0] {
    S_IDLE = 2'd0,
    S_PRE  = 2'd1,
    S_WAIT = 2'd2,
    S_DONE = 2'd3
  } state_t;

  // Reset synchroniser: asynchronous assert, de-assert on the second clock edge after rst_n rises.
  logic rst_m, rst_s;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_m <= 1'b0;
      rst_s <= 1'b0;
    end else begin
      rst_m <= 1'b1;
      rst_s <= rst_m;
    end
  end

  // Two-flop synchronisers for test and cmp, and the previous synchronised test for the rising edge.
  logic test_m, test_s, test_q;
  logic cmp_m, cmp_s;
  always_ff @(posedge clk or negedge rst_s) begin
    if (!rst_s) begin
      test_m <= 1'b0;
      test_s <= 1'b0;
      test_q <= 1'b0;
      cmp_m  <= 1'b0;
      cmp_s  <= 1'b0;
    end else begin
      test_m <= test;
      test_s <= test_m;
      test_q <= test_s;
      cmp_m  <= cmp;
      cmp_s  <= cmp_m;
    end
  end

  wire test_rise = test_s & ~test_q;

  state_t        state;
  logic [CW-1:0] cnt;
  logic [2:0]    bitn;   // bit under trial, 5 down to 0
  logic [5:0]    sar;

  // The decision: the trial code with the bit under trial cleared when cmp = 1.
  logic [5:0] decided;
  always_comb begin
    decided = sar;
    if (cmp_s) decided[bitn] = 1'b0;
  end

  // The next trial code: the decided code with the next lower bit set.
  logic [2:0] bit_next;
  logic [5:0] next_trial;
  always_comb begin
    bit_next   = bitn - 3'd1;
    next_trial = decided;
    next_trial[bit_next] = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_s) begin
    if (!rst_s) begin
      state     <= S_IDLE;
      cnt       <= '0;
      bitn      <= 3'd5;
      sar       <= 6'd0;
      pre       <= 1'b0;
      done      <= 1'b0;
      range_err <= 1'b0;
    end else if (!test_s) begin
      // Test low (synchronised): abort to idle and clear done.
      state     <= S_IDLE;
      cnt       <= '0;
      bitn      <= 3'd5;
      sar       <= 6'd0;
      pre       <= 1'b0;
      done      <= 1'b0;
      range_err <= 1'b0;
    end else begin
      unique case (state)
        S_IDLE: begin
          if (test_rise) begin
            // A fresh search: the first trial code is 32.
            sar   <= 6'b10_0000;
            bitn  <= 3'd5;
            cnt   <= '0;
            pre   <= 1'b1;
            state <= S_PRE;
          end
        end
        S_PRE: begin
          if (cnt == PRE_LAST) begin
            pre   <= 1'b0;
            cnt   <= '0;
            state <= S_WAIT;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_WAIT: begin
          if (cnt == WAIT_LAST) begin
            cnt <= '0;
            if (bitn == 3'd0) begin
              sar       <= decided;
              done      <= 1'b1;
              range_err <= (decided == 6'd0) || (decided == 6'd63);
              state     <= S_DONE;
            end else begin
              sar   <= next_trial;
              bitn  <= bit_next;
              pre   <= 1'b1;
              state <= S_PRE;
            end
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_DONE: begin
          // Hold code, fuse, done and range_err until test falls.
        end
        default: state <= S_IDLE;
      endcase
    end
  end

  // The DAC mux uses the raw test pin, not its synchronised copy: the analog test mux switches on the same net at
  // once, so the code follows the amplifier's mode with no clock. With no tester clock (normal use) a synchronised
  // select could be left in test mode after test falls, holding the search code in a part meant to read its fuses.
  // The select is combinational only (no flop samples test here), so it has no metastability; the search register
  // sar is 0 until the synchronised start sets bit 5, so test rising shows code 0 for two to three clocks.
  assign code = test ? sar : (trim_in ^ 6'd32);
  assign fuse = sar ^ 6'd32;

endmodule
