// rrbuf SAR trim engine

`timescale 1ns / 1ps

module rrbuf_trim #(
    parameter int PRE_CLK = 5,  // clocks of pre (follower preset) before each decision
    parameter int WAIT    = 30   // clocks from pre's fall to the sampling of raw cmp
) (
    input  logic        clk,
    input  logic        rst_n,      // asynchronous assert, synchronised de-assert
    input  logic        test,       // TEST pin: 1 = trim search mode (same net as the analog TEST)
    input  logic [1:0]  tsel,       // 00 both DACs, 01 DAC_P, 10 DAC_N, 11 refused; taken at a search's start
    input  logic        cmp,        // CMP from the analog test mux: 1 when OUT > INP (asynchronous)
    input  logic [11:0] trim_in,    // fuse word: [11:6] DAC_N, [5:0] DAC_P
    output logic [11:0] code,       // [11:6] DN5..DN0, [5:0] DP5..DP0
    output logic        pre,        // PRE: closes the follower loop before each decision
    output logic [11:0] fuse,       // word to blow: the test-mode code ^ {32, 32}
    output logic        done,       // search finished; code and fuse valid
    output logic        range_err   // searched code at 0 or 63, or tsel = 11 (valid with done)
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

  // An unblown fuse word of 0 reads mid-scale on each half.
  localparam logic [11:0] MID = {6'd32, 6'd32};

  typedef enum logic [1:0] {
    S_IDLE = 2'd0,
    S_PRE  = 2'd1,
    S_WAIT = 2'd2,
    S_DONE = 2'd3
  } state_t;

  typedef enum logic [1:0] {
    M_BOTH = 2'b00,
    M_P    = 2'b01,
    M_N    = 2'b10,
    M_NONE = 2'b11
  } mode_t;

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

  // Two-flop synchronisers for test, tsel and cmp, and the previous synchronised test for the rising edge.
  logic       test_m, test_s, test_q;
  logic [1:0] tsel_m, tsel_s;
  logic       cmp_m, cmp_s;
  always_ff @(posedge clk or negedge rst_s) begin
    if (!rst_s) begin
      test_m <= 1'b0;
      test_s <= 1'b0;
      test_q <= 1'b0;
      tsel_m <= 2'b00;
      tsel_s <= 2'b00;
      cmp_m  <= 1'b0;
      cmp_s  <= 1'b0;
    end else begin
      test_m <= test;
      test_s <= test_m;
      test_q <= test_s;
      tsel_m <= tsel;
      tsel_s <= tsel_m;
      cmp_m  <= cmp;
      cmp_s  <= cmp_m;
    end
  end

  wire test_rise = test_s & ~test_q;

  state_t        state;
  mode_t         mode;   // tsel as it was at the search's start
  logic [11:0]   base;   // trim_in ^ MID at the search's start: the halves that are not searched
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
      mode      <= M_BOTH;
      base      <= 12'd0;
      cnt       <= '0;
      bitn      <= 3'd5;
      sar       <= 6'd0;
      pre       <= 1'b0;
      done      <= 1'b0;
      range_err <= 1'b0;
    end else if (!test_s) begin
      // Test low (synchronised): abort to idle and clear done.
      state     <= S_IDLE;
      mode      <= M_BOTH;
      base      <= 12'd0;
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
            mode <= mode_t'(tsel_s);
            base <= trim_in ^ MID;
            cnt  <= '0;
            bitn <= 3'd5;
            if (mode_t'(tsel_s) == M_NONE) begin
              // Refused: no preset and no decision, the fused code stays on both DACs.
              done      <= 1'b1;
              range_err <= 1'b1;
              state     <= S_DONE;
            end else begin
              // A fresh search: the first trial code is 32.
              sar   <= 6'b10_0000;
              pre   <= 1'b1;
              state <= S_PRE;
            end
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

  // Test-mode code: the searched half from sar, the other from the fuse word taken at the start
  logic [5:0]  base_n, base_p;
  logic [11:0] search_code;
  assign base_n = base[11:6];
  assign base_p = base[5:0];
  always_comb begin
    unique case (mode)
      M_BOTH:  search_code = {sar, sar};
      M_P:     search_code = {base_n, sar};
      M_N:     search_code = {sar, base_p};
      default: search_code = {base_n, base_p};
    endcase
  end

  // The DAC mux uses the raw test pin, not its synchronised copy: the analog test mux switches on the same net at
  // once, so the code follows the amplifier's mode with no clock. With no tester clock (normal use) a synchronised
  // select could be left in test mode after test falls, holding the search code in a part meant to read its fuses.
  // The select is combinational only (no flop samples test here), so it has no metastability; the search register
  // sar is 0 until the synchronised start sets bit 5, so test rising shows code 0 for two to three clocks.
  assign code = test ? search_code : (trim_in ^ MID);
  assign fuse = search_code ^ MID;

endmodule
