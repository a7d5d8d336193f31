// rrbuf trim engine, d_cosim wrapper

`timescale 1ns / 1ps

module rrbuf_trim_cosim #(
    parameter int PRE_CLK = 5,
    parameter int WAIT    = 30
) (
    input  logic [10:0] i,
    output logic [14:0] o
);

  logic [14:0] o_eng;

  // Hold every output at 0 while arm is low. The vlnggen shim keeps its output history across `reset`, so a bit
  // that is 1 at the end of one transient and at the start of the next is never reported; the bench's arm pulse
  // at the start of each run clears that history.
  assign o = i[10] ? o_eng : 15'd0;

  rrbuf_trim #(
      .PRE_CLK(PRE_CLK),
      .WAIT   (WAIT)
  ) u_trim (
      .clk      (i[0]),
      .rst_n    (i[1]),
      .test     (i[2]),
      .cmp      (i[3]),
      .trim_in  (i[9:4]),
      .code     (o_eng[5:0]),
      .pre      (o_eng[6]),
      .fuse     (o_eng[12:7]),
      .done     (o_eng[13]),
      .range_err(o_eng[14])
  );

endmodule
