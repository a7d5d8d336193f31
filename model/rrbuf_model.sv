// rrbuf real-number model

`timescale 1ns / 1ps

module rrbuf_model #(
    parameter string PARAMS = ""
) (
    input  real        vdd,
    input  real        inp,
    input  real        fb,
    input  real        vos,
    input  logic       test,
    input  logic       pre,
    input  logic [5:0] d,
    output real        out,
    output logic       cmp
);

  // Defaults: the typical corner's parameters from benches/model.tcl (signoff sim, commit ecd924f)
  localparam int GM_POINTS_MAX = 64;
  localparam int GM_POINTS_TYPICAL = 33;
  real gm_cm_first = 0.1;              // V, first point of the gm table
  real gm_cm_step = 0.05;              // V, spacing of the gm table
  int  gm_points = GM_POINTS_TYPICAL;
  real gm_s[GM_POINTS_MAX];            // S, the input stage's short-circuit transconductance
  real gm_typical[GM_POINTS_TYPICAL];
  real zt_ohm = 81.7285e6;             // Ohm, summing and output stages' DC transimpedance
  real ceff_f = 4.534e-12;             // F, the Miller capacitors' effective capacitance
  real p2_hz = 302.92e6;               // Hz, output (second) pole
  real slew_rise = 5.8149e6;           // V/s
  real slew_fall = 7.0563e6;           // V/s
  real swing_top_v = 36.68e-3;         // V below vdd
  real swing_bottom_v = 0.885e-3;      // V above ground
  real lsb_v = 0.698864e-3;            // V, input-referred trim step
  real test_step_v = -0.349437e-3;     // V, the half-LSB unit that is on in test mode
  real step_ns = 2.0;                  // ns, integration step

  // Load the parameter file
  initial begin : load
    int fd, n, index, count;
    string line, name, digits;
    real value;
    gm_typical = '{
        306.258e-6, 306.402e-6, 306.554e-6, 306.707e-6, 306.853e-6, 306.987e-6, 307.101e-6, 307.193e-6,
        307.256e-6, 307.287e-6, 307.281e-6, 307.236e-6, 307.147e-6, 307.011e-6, 306.830e-6, 306.617e-6,
        306.444e-6, 306.569e-6, 307.743e-6, 311.490e-6, 319.106e-6, 328.674e-6, 334.150e-6, 331.801e-6,
        326.385e-6, 323.648e-6, 323.796e-6, 325.216e-6, 327.018e-6, 328.901e-6, 330.782e-6, 332.642e-6,
        334.477e-6};
    foreach (gm_typical[k]) gm_s[k] = gm_typical[k];
    if (PARAMS != "") begin
      count = 0;
      gm_points = 0;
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
        if (name.len() > 3 && name.substr(0, 2) == "gm_" && name.substr(3, 3) >= "0" && name.substr(3, 3) <= "9") begin
          digits = name.substr(3, name.len() - 1);
          index = digits.atoi();
          if (index >= GM_POINTS_MAX) $fatal(1, "rrbuf_model: %s: %s is past the table", PARAMS, name);
          gm_s[index] = value;
          if (index + 1 > gm_points) gm_points = index + 1;
        end else begin
          // Icarus 13 matches no string in a case statement, so the names go through an if chain
          if (name == "gm_cm_first") gm_cm_first = value;
          else if (name == "gm_cm_step") gm_cm_step = value;
          else if (name == "zt_ohm") zt_ohm = value;
          else if (name == "ceff_f") ceff_f = value;
          else if (name == "p2_hz") p2_hz = value;
          else if (name == "slew_rise") slew_rise = value;
          else if (name == "slew_fall") slew_fall = value;
          else if (name == "swing_top_v") swing_top_v = value;
          else if (name == "swing_bottom_v") swing_bottom_v = value;
          else if (name == "lsb_v") lsb_v = value;
          else if (name == "test_step_v") test_step_v = value;
          else if (name == "step_ns") step_ns = value;
          else $fatal(1, "rrbuf_model: %s: unknown parameter %s", PARAMS, name);
        end
      end
      $fclose(fd);
      if (gm_points == 0) $fatal(1, "rrbuf_model: %s has no gm table", PARAMS);
      $display("rrbuf_model: %0d parameters from %s", count, PARAMS);
    end
  end

  // Input stage gm at common mode cm, linear between table points
  function automatic real gm_at(input real cm);
    real position;
    int k;
    position = (cm - gm_cm_first) / gm_cm_step;
    if (gm_points < 2 || position <= 0.0) return gm_s[0];
    if (position >= gm_points - 1) return gm_s[gm_points-1];
    k = int'($floor(position));
    return gm_s[k] + (position - k) * (gm_s[k+1] - gm_s[k]);
  endfunction

  // Loop state
  real x;          // the integrator's output, before the output pole
  real v_out;
  real decay1, decay2;
  real inn, vd, i_limit, gm;
  logic loaded = 1'b0;

  // Look gm up only when the common mode moves
  always @(inp, loaded) gm = gm_at(inp);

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
  assign cmp = test & (v_out > vdd / 2.0);

  always begin
    #(step_ns);

    // Select INN as the test switches do
    if (!test) inn = fb;
    else if (pre) inn = v_out;
    else inn = inp;

    // Sum the differential input, offset and trim
    vd = inp - inn + vos + (real'(d) - 32.0) * lsb_v + (test ? test_step_v : 0.0);

    // Integrate the slew-limited input current on the Miller capacitance, leaking through zt_ohm to mid-supply
    i_limit = ceff_f * (vd > 0.0 ? slew_rise : slew_fall);
    x = vdd / 2.0 + zt_ohm * i_limit * $tanh(gm * vd / i_limit) * (1.0 - decay1)
        + (x - vdd / 2.0) * decay1;

    // Hold the swing at each rail
    if (x > vdd - swing_top_v) x = vdd - swing_top_v;
    if (x < swing_bottom_v) x = swing_bottom_v;

    // Follow through the output pole
    v_out = x + (v_out - x) * decay2;
  end

endmodule
