// rrbuf model bench

`timescale 1ns / 1ps

module model_tb;

  parameter real VDD = 1.8;
  parameter real STEP_NS = 2.0;
  parameter real TONE_V = 1.0e-3;
  parameter real MID = 0.9;  // mid-supply as the transistor runs set it

  real inp, fb, fb_tone, out;
  logic test = 1'b0;
  logic pre = 1'b0;
  logic cmp;
  logic [11:0] d = {6'd32, 6'd32};
  logic follow = 1'b1;

  rrbuf_model #(.PARAMS("model.params")) dut (
      .vdd(VDD), .inp(inp), .fb(fb), .vos_n(0.0), .vos_p(0.0), .test(test), .pre(pre), .d(d), .out(out), .cmp(cmp)
  );

  // Break the loop at FB as the loop bench does
  assign fb = follow ? out : fb_tone;

  // Settle as a follower and return OUT
  task automatic settle(input real level, input real time_ns, output real value);
    follow = 1'b1;
    inp = level;
    #(time_ns);
    value = out;
  endtask

  // Tones: a whole number of model steps a period, from 1 MHz to 50 MHz, 20 a decade
  localparam int TONES = 35;

  real low, high, out_0, out_63, out_mid, out_test, fb_dc, f_hz, t0;
  real gain, tau_ns;
  real levels[3], base[3], moved;
  int steps_per_period, fd, n;
  int settings[4][3] = '{'{0, 0, 32}, '{0, 63, 32}, '{1, 32, 0}, '{1, 32, 63}};  // DAC (0 n, 1 p), DN, DP

  initial begin
    fb_tone = 0.0;

    // Measure DC gain with the loop open at FB, 1 uV either side of the follower's DC point at mid-supply
    // The follower's error slope would also carry the offset that the DACs' shares move with the common mode.
    settle(MID, 20000.0, fb_dc);
    tau_ns = dut.zt_ohm * dut.ceff_f * 1.0e9;
    follow = 1'b0;
    fb_tone = fb_dc - 1.0e-6;
    #(8.0 * tau_ns);
    high = out;
    fb_tone = fb_dc + 1.0e-6;
    #(8.0 * tau_ns);
    low = out;
    gain = (high - low) / 2.0e-6;
    if (gain <= 1.0) $fatal(1, "model_tb: open-loop gain %g is not above 1", gain);
    $display("dc_gain_db = %.6f", 20.0 * $log10(gain));
    follow = 1'b1;

    // Measure the trim step of both DACs at one code and the test-mode units at mid-supply
    d = {6'd0, 6'd0};
    settle(MID, 5000.0, out_0);
    d = {6'd63, 6'd63};
    settle(MID, 5000.0, out_63);
    d = {6'd32, 6'd32};
    settle(MID, 5000.0, out_mid);
    test = 1'b1;
    pre = 1'b1;
    settle(MID, 5000.0, out_test);
    test = 1'b0;
    pre = 1'b0;
    $display("lsb_mv = %.6f", (out_63 - out_0) / 63.0 * 1.0e3);
    $display("test_step_mv = %.6f", (out_test - out_mid) * 1.0e3);

    // Measure each DAC's trim correction at codes 0 and 63, the other DAC at 32, at three inputs
    levels = '{0.1, MID, VDD - 0.1};
    foreach (levels[k]) begin
      d = {6'd32, 6'd32};
      settle(levels[k], 10000.0, base[k]);
    end
    foreach (settings[s]) begin
      d = {6'(settings[s][1]), 6'(settings[s][2])};
      foreach (levels[k]) begin
        settle(levels[k], 10000.0, moved);
        $display("corr_%s_%0d_%0d = %.9e", settings[s][0] == 0 ? "n" : "p",
                 settings[s][0] == 0 ? settings[s][1] : settings[s][2], k, moved - base[k]);
      end
    end
    d = {6'd32, 6'd32};

    // Measure the swing at each rail
    settle(VDD, 5000.0, high);
    settle(0.0, 5000.0, low);
    $display("out_high_v = %.6f", high);
    $display("out_low_v = %.6f", low);

    // Record a 0.2 V to 1.6 V step and back
    settle(0.2, 5000.0, low);
    fd = $fopen("model_step.dat", "w");
    $fdisplay(fd, "time inp out");
    t0 = $realtime;

    // Drive and sample between the model's steps, never on them
    #(STEP_NS / 4.0);
    repeat (int'(6000.0 / STEP_NS)) begin
      inp = ($realtime - t0 >= 1000.0 && $realtime - t0 < 4000.0) ? 1.6 : 0.2;
      #(STEP_NS / 2.0);
      $fdisplay(fd, "%.6e %.9e %.9e", ($realtime - t0) * 1.0e-9, inp, out);
      #(STEP_NS / 2.0);
    end
    #(STEP_NS * 3.0 / 4.0);
    $fclose(fd);

    // Open the loop at the follower's DC point and apply each tone to FB
    settle(VDD / 2.0, 10000.0, fb_dc);
    fb_tone = fb_dc;
    follow = 1'b0;
    fd = $fopen("model_tones.dat", "w");
    for (n = 0; n < TONES; n++) begin
      steps_per_period = int'($floor(1.0e3 / (STEP_NS * 10.0 ** (n / 20.0)) + 0.5));
      f_hz = 1.0e9 / (steps_per_period * STEP_NS);
      $fdisplay(fd, "frequency time fb out");
      t0 = $realtime;
      #(STEP_NS / 4.0);
      repeat (8 * steps_per_period) begin
        fb_tone = fb_dc + TONE_V * $sin(2.0 * 3.14159265358979 * f_hz * ($realtime - t0) * 1.0e-9);
        #(STEP_NS / 2.0);
        $fdisplay(fd, "%.9e %.9e %.12e %.12e", f_hz, ($realtime - t0) * 1.0e-9, fb_tone, out);
        #(STEP_NS / 2.0);
      end
      #(STEP_NS * 3.0 / 4.0);
    end
    $fclose(fd);
    $display("model_tb: done");
    $finish;
  end

endmodule
