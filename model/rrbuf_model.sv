// rrbuf real-number model

`timescale 1ns / 1ps

module rrbuf_model #(
    parameter string PARAMS = ""
) (
    input  real         vdd,
    input  real         inp,
    input  real         fb,
    input  real         vos_n,   // V, the N pair's input-referred offset
    input  real         vos_p,   // V, the P pair's input-referred offset
    input  logic        test,
    input  logic        pre,
    input  logic [11:0] d,       // {DN5..DN0, DP5..DP0}
    output real         out,
    output logic        cmp
);

  // Defaults: the typical corner's parameters from benches/model.tcl (signoff sim at typical on the cells of commit d25cf82)
  localparam int POINTS_MAX = 64;
  localparam int POINTS_TYPICAL = 33;
  real cm_first = 0.1;                 // V, first point of the common-mode tables
  real cm_step = 0.05;                 // V, spacing of the common-mode tables
  int  points = POINTS_TYPICAL;
  real gm_n[POINTS_MAX];               // S, the N pair's short-circuit transconductance
  real gm_p[POINTS_MAX];               // S, the P pair's
  real share_n[POINTS_MAX];            // DAC_N's current that reaches the folding nodes, of i_lsb_n's, referred to the pairs' DC path
  real share_p[POINTS_MAX];            // DAC_P's
  real zt_ohm = 8.28399e+07;           // Ohm, summing and output stages' DC transimpedance
  real ceff_f = 4.53401e-12;           // F, the Miller capacitors' effective capacitance
  real p2_hz = 3.01349e+08;            // Hz, output (second) pole
  real slew_rise = 5.80771e+06;        // V/s
  real slew_fall = 7.05228e+06;        // V/s
  real swing_top_v = 0.03666;          // V below vdd
  real swing_bottom_v = 0.000913316;   // V above ground
  real i_lsb_n = 2.3471e-07;           // A, DAC_N's step at full share, signed as the pairs' current
  real i_lsb_p = 2.34334e-07;          // A, DAC_P's
  real i_zero_n = 1.17348e-07;         // A, DAC_N's current at code 32, full share
  real i_zero_p = 1.17157e-07;         // A, DAC_P's
  real i_test_n = -1.17357e-07;        // A, DAC_N's test-mode unit, full share
  real i_test_p = -1.17163e-07;        // A, DAC_P's
  real cmp_band_v = 5.0e-3;            // V, OUT's move from its level at PRE's fall that trips CMP
  real step_ns = 2.0;                  // ns, integration step

  real gm_n_typical[POINTS_TYPICAL];
  real gm_p_typical[POINTS_TYPICAL];
  real share_n_typical[POINTS_TYPICAL];
  real share_p_typical[POINTS_TYPICAL];

  // Index K of a table entry named PREFIX_K, or -1 when NAME is not one
  function automatic int table_index(input string name, input string prefix);
    string digits;
    int k, n;
    if (name.len() <= prefix.len() + 1 || name.substr(0, prefix.len() - 1) != prefix) return -1;
    if (name.substr(prefix.len(), prefix.len()) != "_") return -1;
    digits = name.substr(prefix.len() + 1, name.len() - 1);
    n = $sscanf(digits, "%d", k);
    if (n != 1 || $sformatf("%0d", k) != digits) return -1;
    return k;
  endfunction

  // Load the parameter file
  initial begin : load
    int fd, n, index, count;
    int filled[4];
    string line, name;
    int table_k[4];
    real value;
    gm_n_typical = '{
        6.97532e-10, 7.46102e-10, 7.8723e-10, 8.25862e-10, 8.63401e-10, 9.00404e-10, 9.37209e-10, 9.74301e-10,
        1.0134e-09, 1.0622e-09, 1.15613e-09, 1.45695e-09, 2.68605e-09, 7.93075e-09, 3.00355e-08, 1.213e-07,
        4.86835e-07, 1.87718e-06, 6.70536e-06, 2.10905e-05, 5.52074e-05, 0.000115657, 0.000192157, 0.000258725,
        0.000297945, 0.000314792, 0.000321383, 0.000324603, 0.000326869, 0.000328867, 0.000330777, 0.000332644,
        0.00033448};
    gm_p_typical = '{
        0.000306249, 0.000306392, 0.000306543, 0.000306696, 0.000306842, 0.000306976, 0.00030709, 0.000307182,
        0.000307245, 0.000307275, 0.00030727, 0.000307224, 0.000307134, 0.000306993, 0.00030679, 0.000306486,
        0.000305948, 0.000304683, 0.000301031, 0.000290396, 0.000263899, 0.000213019, 0.000141991, 7.30698e-05,
        2.84356e-05, 8.85539e-06, 2.41487e-06, 6.16133e-07, 1.52315e-07, 3.70954e-08, 8.9707e-09, 2.16267e-09,
        5.20754e-10};
    share_n_typical = '{
        -1.76669e-09, -1.75715e-09, -1.75942e-09, -1.75989e-09, -1.75855e-09, -1.74189e-09, -1.7157e-09,
        -1.54513e-09, -6.93185e-10, 3.69505e-09, 2.62335e-08, 1.41902e-07, 7.35118e-07, 3.77138e-06, 1.92422e-05,
        9.72783e-05, 0.000482235, 0.0022938, 0.0100672, 0.0385659, 0.121471, 0.297579, 0.549764, 0.785218, 0.925577,
        0.979891, 0.995006, 0.998536, 0.999371, 0.999641, 0.999794, 0.999911, 1};
    share_p_typical = '{
        1.03202, 1.03097, 1.03003, 1.02917, 1.02839, 1.02767, 1.02701, 1.02639, 1.02581, 1.02527, 1.02477, 1.02429,
        1.02384, 1.02342, 1.02299, 1.02251, 1.02166, 1.01909, 1.00944, 0.975852, 0.881821, 0.691778, 0.430771,
        0.198064, 0.065926, 0.0168892, 0.0036787, 0.000736619, 0.000141526, 2.66199e-05, 4.94689e-06, 9.12234e-07,
        1.67259e-07};
    foreach (gm_n_typical[k]) begin
      gm_n[k] = gm_n_typical[k];
      gm_p[k] = gm_p_typical[k];
      share_n[k] = share_n_typical[k];
      share_p[k] = share_p_typical[k];
    end
    if (PARAMS != "") begin
      count = 0;
      points = 0;
      filled = '{0, 0, 0, 0};
      fd = $fopen(PARAMS, "r");
      if (fd == 0) $fatal(1, "rrbuf_model: cannot open %s", PARAMS);
      while (!$feof(fd)) begin
        line = "";
        n = $fgets(line, fd);
        if (line.len() == 0 || line.substr(0, 0) == "#") continue;
        n = $sscanf(line, "%s %g", name, value);
        if (n <= 0) continue;
        if (n != 2) $fatal(1, "rrbuf_model: %s: unparsed line \"%s\"", PARAMS, line);
        count++;
        // Icarus 13 matches no string in a case statement, so the names go through an if chain
        table_k = '{table_index(name, "gm_n"), table_index(name, "gm_p"), table_index(name, "share_n"),
                    table_index(name, "share_p")};
        index = -1;
        foreach (table_k[t]) if (table_k[t] >= 0) index = table_k[t];
        if (index >= 0) begin
          if (index >= POINTS_MAX) $fatal(1, "rrbuf_model: %s: %s is past the table", PARAMS, name);
          if (table_k[0] >= 0) gm_n[index] = value;
          else if (table_k[1] >= 0) gm_p[index] = value;
          else if (table_k[2] >= 0) share_n[index] = value;
          else share_p[index] = value;
          foreach (table_k[t]) if (table_k[t] >= 0) filled[t]++;
          if (index + 1 > points) points = index + 1;
        end
        else if (name == "cm_first") cm_first = value;
        else if (name == "cm_step") cm_step = value;
        else if (name == "zt_ohm") zt_ohm = value;
        else if (name == "ceff_f") ceff_f = value;
        else if (name == "p2_hz") p2_hz = value;
        else if (name == "slew_rise") slew_rise = value;
        else if (name == "slew_fall") slew_fall = value;
        else if (name == "swing_top_v") swing_top_v = value;
        else if (name == "swing_bottom_v") swing_bottom_v = value;
        else if (name == "i_lsb_n") i_lsb_n = value;
        else if (name == "i_lsb_p") i_lsb_p = value;
        else if (name == "i_zero_n") i_zero_n = value;
        else if (name == "i_zero_p") i_zero_p = value;
        else if (name == "i_test_n") i_test_n = value;
        else if (name == "i_test_p") i_test_p = value;
        else if (name == "cmp_band_v") cmp_band_v = value;
        else if (name == "step_ns") step_ns = value;
        else $fatal(1, "rrbuf_model: %s: unknown parameter %s", PARAMS, name);
      end
      $fclose(fd);
      foreach (filled[k])
        if (filled[k] != points) $fatal(1, "rrbuf_model: %s: the four tables need %0d points each", PARAMS, points);
      if (points < 2) $fatal(1, "rrbuf_model: %s has no common-mode tables", PARAMS);
      $display("rrbuf_model: %0d parameters from %s", count, PARAMS);
    end
  end

  // Entry K of table WHICH (0 gm_n, 1 gm_p, 2 share_n, 3 share_p)
  function automatic real entry(input int which, input logic [5:0] k);
    if (which == 0) return gm_n[k];
    if (which == 1) return gm_p[k];
    if (which == 2) return share_n[k];
    return share_p[k];
  endfunction

  // Table WHICH at common mode cm, linear between points and held past the ends
  function automatic real at_cm(input int which, input real cm);
    real position;
    int k;
    position = (cm - cm_first) / cm_step;
    if (points < 2 || position <= 0.0) return entry(which, 6'd0);
    if (position >= points - 1) return entry(which, 6'(points - 1));
    k = int'($floor(position));
    return entry(which, 6'(k)) + (position - k) * (entry(which, 6'(k + 1)) - entry(which, 6'(k)));
  endfunction

  // Loop state
  real x;          // the integrator's output, before the output pole
  real v_out;
  real decay1, decay2;
  real inn, vd, i_in, i_limit;
  real g_n, g_p, s_n, s_p;
  logic loaded = 1'b0;

  // Look the tables up only when the common mode moves
  always @(inp, loaded) begin
    g_n = at_cm(0, inp);
    g_p = at_cm(1, inp);
    s_n = at_cm(2, inp);
    s_p = at_cm(3, inp);
  end

  // Derive the step's decay factors once the parameters are in
  initial begin
    x = 0.0;
    v_out = 0.0;
    #0;
    decay1 = $exp(-step_ns * 1.0e-9 / (zt_ohm * ceff_f));
    decay2 = $exp(-step_ns * 1.0e-9 * 2.0 * 3.14159265358979 * p2_hz);
    loaded = 1'b1;
  end

  assign out = v_out;

  // Comparator, auto-zeroed while PRE is high: it holds OUT's level at PRE's fall and trips once OUT has moved
  // cmp_band_v away from it. Inside the band, and while PRE is high, its output is unknown.
  real v_zero;
  always @(negedge pre) v_zero <= v_out;
  always_comb begin
    if (!test) cmp = 1'b0;
    else if (pre !== 1'b0) cmp = 1'bx;
    else if (v_out > v_zero + cmp_band_v) cmp = 1'b1;
    else if (v_out < v_zero - cmp_band_v) cmp = 1'b0;
    else cmp = 1'bx;
  end

  always begin
    #(step_ns);

    // Select INN as the test switches do
    if (!test) inn = fb;
    else if (pre) inn = v_out;
    else inn = inp;

    // Sum the pairs' currents, each DAC's current at its pair's share, and the test-mode units
    vd = inp - inn;
    i_in = g_n * (vd + vos_n) + g_p * (vd + vos_p)
        + s_n * ((real'(d[11:6]) - 32.0) * i_lsb_n + i_zero_n + (test ? i_test_n : 0.0))
        + s_p * ((real'(d[5:0]) - 32.0) * i_lsb_p + i_zero_p + (test ? i_test_p : 0.0));

    // Integrate the slew-limited input current on the Miller capacitance, leaking through zt_ohm to mid-supply
    i_limit = ceff_f * (i_in > 0.0 ? slew_rise : slew_fall);
    x = vdd / 2.0 + zt_ohm * i_limit * $tanh(i_in / i_limit) * (1.0 - decay1)
        + (x - vdd / 2.0) * decay1;

    // Hold the swing at each rail
    if (x > vdd - swing_top_v) x = vdd - swing_top_v;
    if (x < swing_bottom_v) x = swing_bottom_v;

    // Follow through the output pole
    v_out = x + (v_out - x) * decay2;
  end

endmodule
