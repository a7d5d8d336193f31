// rrbuf trim engine, d_cosim wrapper

`timescale 1ns / 1ps

module rrbuf_trim_cosim #(
    parameter int PRE_CLK = 5,
    parameter int WAIT    = 30
) (
    input  logic [18:0] i,
    output logic [26:0] o
);

  logic [26:0] o_eng;

  // Hold every output at 0 while arm is low. The vlnggen shim keeps its output history across `reset`, so a bit
  // that is 1 at the end of one transient and at the start of the next is never reported; the bench's arm pulse
  // at the start of each run clears that history.
  assign o = i[18] ? o_eng : 27'd0;

  rrbuf_trim #(
      .PRE_CLK(PRE_CLK),
      .WAIT   (WAIT)
  ) u_trim (
      .clk      (i[0]),
      .rst_n    (i[1]),
      .test     (i[2]),
      .cmp      (i[3]),
      .tsel     (i[5:4]),
      .trim_in  (i[17:6]),
      .code     (o_eng[11:0]),
      .pre      (o_eng[12]),
      .fuse     (o_eng[24:13]),
      .done     (o_eng[25]),
      .range_err(o_eng[26])
  );

endmodule
