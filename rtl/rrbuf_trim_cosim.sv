// rrbuf_trim_cosim -- one-input-vector, one-output-vector wrapper of rrbuf_trim for ngspice's d_cosim.
//
// vlnggen maps the Verilated top's ports to the d_cosim instance in its own order, so the wrapper has exactly one
// input vector and one output vector, and the bit order inside each is fixed here:
//
//   i[10:0] = {arm, trim_in[5:0], cmp, test, rst_n, clk}
//            i[10] arm, i[9] trim_in[5] ... i[4] trim_in[0], i[3] cmp, i[2] test, i[1] rst_n, i[0] clk
//   o[14:0] = {range_err, done, fuse[5:0], pre, code[5:0]}
//            o[14] range_err, o[13] done, o[12] fuse[5] ... o[7] fuse[0], o[6] pre, o[5] code[5] ... o[0] code[0]
//
// In the d_cosim instance the bits of a vector are listed MSB first (bench benches/cosim_order.sp shows it):
//   a1 [arm ti5 ti4 ti3 ti2 ti1 ti0 cmp test rstn clk] [rerr done f5 f4 f3 f2 f1 f0 pre d5 d4 d3 d2 d1 d0] null model
//
// arm (not a pin of the engine): while it is 0 every output bit is 0. The vlnggen shim of ngspice-45 keeps the
// last value it reported for each output bit in static storage of the library and reports only changes against
// it; after `reset` (a second transient in one ngspice run) XSPICE restarts every output at 0 but the shim still
// holds the first run's last values, so a bit that is 1 at both the end of the first run and the start of the
// second is never reported and reads 0. The subcircuit benches/include/trim_engine.sp drives arm 0 -> 1 -> 0 -> 1
// in the first 20 ns of each run: the 0 phase brings the shim's history to all-zero (what XSPICE holds), the last
// rise reports every 1 bit. See docs/notes/cosim-stale-outputs-after-reset.md.
//
// PRE_CLK and WAIT pass straight to the engine; their defaults are the engine's (5 and 30 clocks).

`timescale 1ns / 1ps

module rrbuf_trim_cosim #(
    parameter int PRE_CLK = 5,
    parameter int WAIT    = 30
) (
    input  logic [10:0] i,
    output logic [14:0] o
);

  logic [14:0] o_eng;  // the engine's outputs, before the arm gate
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
