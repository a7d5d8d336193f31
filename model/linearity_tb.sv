// Follower linearity of the model

`timescale 1ns / 1ps

module linearity_tb;

  parameter real VDD = 1.8;
  parameter real STEP_V = 0.005;

  real inp = 0.0;
  real out;
  logic cmp;
  int fd, k;

  rrbuf_model #(.PARAMS("model.params")) buffer (
      .vdd(VDD), .inp(inp), .fb(out), .vos_n(0.0), .vos_p(0.0), .test(1'b0), .pre(1'b0),
      .d({6'd32, 6'd32}), .out(out), .cmp(cmp)
  );

  initial begin
    fd = $fopen("linearity.txt", "w");
    $fdisplay(fd, "inp out");
    #(20000.0);

    // Step the input from ground to VDD, settling 3 us a point
    for (k = 0; k * STEP_V <= VDD + 1.0e-9; k++) begin
      inp = k * STEP_V;
      #(3000.0);
      $fdisplay(fd, "%.6f %.12e", inp, out);
    end
    $fclose(fd);
    $display("linearity_tb: %0d points", k);
    $finish;
  end

endmodule
