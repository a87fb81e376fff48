`timescale 1ns/1ps

// Timed real-number model of the gm-C band-pass biquad, built from the figures of its
// blocks: two integrators, the band-pass node (Ca, damped by Gm3 and the node's loss) and
// the low-pass node (Cb), joined by Gm1 and Gm2 and fed by Gm5 through the input coupling,
// with the buffer at the output. Every transconductor, node and the buffer carry their own
// cubic term, so distortion arises in the loop as in the filter, and the loop's excess phase
// enters as the conductance that gives the same Q at the code's F0. The state is stepped
// every STEP_NS by the trapezoidal rule; noise, mismatch, the common-mode loops and the
// start-up are not modelled.
module biquad #(
  // PARAM_FILE holds a string but is left untyped, because Icarus cannot pass a
  // parent's parameter into a parameter declared as string. Left empty, the file name
  // comes from the plusarg +params=FILE.
  parameter PARAM_FILE = "",
  parameter real STEP_NS = 0.1,
  parameter real VDD_MIN = 1.0,
  parameter real IREF_MIN = 5e-6
) (
  input real inp, inn,
  output real outp, outn,
  input logic trim0, trim1, trim2, trim3,
  input logic pd,
  input real iref,
  input real vdd, vss
);

  localparam real PI = 3.14159265358979323846;
  localparam real PHASE_HZ = 20e6;
  localparam int KEYS = 18;
  localparam int PASSES = 3;

  // block figures
  string corner;
  real gm1_s, gm1_phase_deg, gm1_a3;
  real gm2_s, gm2_phase_deg, gm2_a3;
  real gm5_s, gm5_a3, coupling;
  real damping_a3, lp_loss_a3, ca_a3, cb_a3;
  real buffer_gain, buffer_a3;
  real offset_v, vocm_v;
  real ca_f [0:15];
  real cb_f [0:15];
  real gbp_s [0:15];
  real glp_s [0:15];

  // figures of each code by the architecture's equations
  real phase_g_s [0:15];
  real f0_hz [0:15];
  real q [0:15];
  real gain [0:15];

  // trapezoidal step of each code
  real ka [0:15];
  real kb [0:15];
  real inverse [0:15][0:3];

  // state
  real step_s;
  real v1, v2, u_last;
  string warned_pins;

  task automatic bad_line(input string file, input int line_no, input string message);
    $fatal(1, "biquad: %s line %0d: %s", file, line_no, message);
  endtask

  task automatic read_number(input string file, input int line_no, input string word,
                             output real value);
    string rest;
    if ($sscanf(word, "%g%s", value, rest) != 1 || !(value - value == 0.0))
      bad_line(file, line_no, $sformatf("'%s' is not a number", word));
  endtask

  task automatic load(input string file);
    int fd, line_no, count, codes, index;
    integer code;
    string line, key, word1, word2, word3, word4, extra, rest;
    string keys [0:KEYS-1];
    bit seen_key [0:KEYS-1];
    bit seen_code [0:15];
    real value, node [0:3];

    keys[0] = "corner";
    keys[1] = "gm1_s";
    keys[2] = "gm1_phase_deg";
    keys[3] = "gm1_a3_per_v2";
    keys[4] = "gm2_s";
    keys[5] = "gm2_phase_deg";
    keys[6] = "gm2_a3_per_v2";
    keys[7] = "gm5_s";
    keys[8] = "gm5_a3_per_v2";
    keys[9] = "coupling";
    keys[10] = "damping_a3_per_v2";
    keys[11] = "buffer_gain";
    keys[12] = "buffer_a3_per_v2";
    keys[13] = "offset_v";
    keys[14] = "vocm_v";
    keys[15] = "lp_loss_a3_per_v2";
    keys[16] = "ca_a3_per_v2";
    keys[17] = "cb_a3_per_v2";
    for (int i = 0; i < KEYS; i++) seen_key[i] = 0;
    for (int c = 0; c < 16; c++) seen_code[c] = 0;
    codes = 0;
    line_no = 0;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "biquad: cannot open parameter file '%s'", file);
    while ($fgets(line, fd) != 0) begin
      line_no++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      count = $sscanf(line, "%s %s %s %s %s %s", key, word1, word2, word3, word4, extra);
      if (count <= 0) continue;

      // node figures of one code
      if (key == "node") begin
        if (count != 6)
          bad_line(file, line_no, "node takes a code, Ca and Cb in F, and the losses of both nodes in S");
        if ($sscanf(word1, "%d%s", code, rest) != 1 || $isunknown(code) || code < 0 || code > 15)
          bad_line(file, line_no, $sformatf("code '%s' is not 0 to 15", word1));
        if (seen_code[code]) bad_line(file, line_no, $sformatf("code %0d given twice", code));
        read_number(file, line_no, word2, node[0]);
        read_number(file, line_no, word3, node[1]);
        read_number(file, line_no, word4, node[2]);
        read_number(file, line_no, extra, node[3]);
        if (!(node[0] > 0.0 && node[1] > 0.0))
          bad_line(file, line_no, $sformatf("Ca or Cb of code %0d is not positive", code));
        if (!(node[2] > 0.0)) bad_line(file, line_no, $sformatf("band-pass loss of code %0d is not positive", code));
        if (!(node[3] >= 0.0)) bad_line(file, line_no, $sformatf("low-pass loss of code %0d is negative", code));
        ca_f[code] = node[0];
        cb_f[code] = node[1];
        gbp_s[code] = node[2];
        glp_s[code] = node[3];
        seen_code[code] = 1;
        codes++;
        continue;
      end

      // one value a key
      index = -1;
      for (int i = 0; i < KEYS; i++)
        if (key == keys[i]) index = i;
      if (index < 0) bad_line(file, line_no, $sformatf("unknown key '%s'", key));
      if (seen_key[index]) bad_line(file, line_no, $sformatf("%s given twice", key));
      if (count != 2) bad_line(file, line_no, $sformatf("%s takes one value", key));
      seen_key[index] = 1;
      if (index == 0) begin
        corner = word1;
        continue;
      end
      read_number(file, line_no, word1, value);
      case (index)
        1: gm1_s = value;
        2: gm1_phase_deg = value;
        3: gm1_a3 = value;
        4: gm2_s = value;
        5: gm2_phase_deg = value;
        6: gm2_a3 = value;
        7: gm5_s = value;
        8: gm5_a3 = value;
        9: coupling = value;
        10: damping_a3 = value;
        11: buffer_gain = value;
        12: buffer_a3 = value;
        13: offset_v = value;
        14: vocm_v = value;
        15: lp_loss_a3 = value;
        16: ca_a3 = value;
        17: cb_a3 = value;
      endcase
    end
    $fclose(fd);

    // completeness
    for (int i = 0; i < KEYS; i++)
      if (!seen_key[i]) $fatal(1, "biquad: %s: key %s missing", file, keys[i]);
    for (int c = 0; c < 16; c++)
      if (!seen_code[c])
        $fatal(1, "biquad: %s: node table has %0d entries, code %0d missing", file, codes, c);
    if (!(gm1_s > 0.0 && gm2_s > 0.0 && gm5_s > 0.0))
      $fatal(1, "biquad: %s: gm1_s, gm2_s and gm5_s must be positive", file);
    if (!(coupling > 0.0 && buffer_gain > 0.0))
      $fatal(1, "biquad: %s: coupling and buffer_gain must be positive", file);
    if (gm1_phase_deg + gm2_phase_deg > 45.0 || gm1_phase_deg + gm2_phase_deg < -45.0)
      $fatal(1, "biquad: %s: the loop's excess phase %g deg is not a small error",
             file, gm1_phase_deg + gm2_phase_deg);
  endtask

  // Each code's F0, Q and gain at F0 follow from the block figures. The excess phase of
  // Gm1 and Gm2, given at 20 MHz, is scaled to the code's F0 as a delay and turned into
  // the conductance on the band-pass node that moves Q as Q / (1 - Q phi).
  task automatic derive(input int c);
    real w0, theta, gd, den_re, den_im, num_re, num_im;

    w0 = $sqrt(gm1_s * gm2_s / (ca_f[c] * cb_f[c]));
    theta = (gm1_phase_deg + gm2_phase_deg) * PI / 180.0 * w0 / (2.0 * PI * PHASE_HZ);
    phase_g_s[c] = gm1_s * gm2_s * $sin(theta) / (w0 * cb_f[c]);
    gd = gbp_s[c] + phase_g_s[c];
    if (!(gd > 0.0))
      $fatal(1, "biquad: code %0d: damping %g S with the loop's phase is not positive, the model would oscillate",
             c, gd);

    w0 = $sqrt((gm1_s * gm2_s + gd * glp_s[c]) / (ca_f[c] * cb_f[c]));
    f0_hz[c] = w0 / (2.0 * PI);
    q[c] = w0 * ca_f[c] * cb_f[c] / (ca_f[c] * glp_s[c] + cb_f[c] * gd);

    // |H(j w0)|, H = A_buf k Gm5 (s Cb + Glp) / ((s Ca + Gd)(s Cb + Glp) + Gm1 Gm2)
    num_re = glp_s[c];
    num_im = w0 * cb_f[c];
    den_re = gd * glp_s[c] - w0 * w0 * ca_f[c] * cb_f[c] + gm1_s * gm2_s;
    den_im = w0 * (ca_f[c] * glp_s[c] + cb_f[c] * gd);
    gain[c] = buffer_gain * coupling * gm5_s * $hypot(num_re, num_im) / $hypot(den_re, den_im);
  endtask

  // Trapezoidal (bilinear) step of C dv/dt = A v + b u + n(v), with both capacitors of a
  // code scaled by x / tan(x), x = w0 h / 2, so that the discrete peak sits at the code's
  // F0 at any step. (I - h/2 C^-1 A) is inverted here once for every code.
  task automatic prepare_code(input int c);
    real x, scale, a11, a12, a21, a22, det;

    x = 2.0 * PI * f0_hz[c] * step_s / 2.0;
    scale = x / $tan(x);
    ka[c] = step_s / 2.0 / (ca_f[c] * scale);
    kb[c] = step_s / 2.0 / (cb_f[c] * scale);
    a11 = 1.0 + ka[c] * (gbp_s[c] + phase_g_s[c]);
    a12 = ka[c] * gm2_s;
    a21 = -kb[c] * gm1_s;
    a22 = 1.0 + kb[c] * glp_s[c];
    det = a11 * a22 - a12 * a21;
    inverse[c][0] = a22 / det;
    inverse[c][1] = -a12 / det;
    inverse[c][2] = -a21 / det;
    inverse[c][3] = a11 / det;
  endtask

  // currents into the band-pass and the low-pass node, linear loss terms included
  function automatic real current_bp(input int c, input real ug, input real x1, input real x2);
    return gm5_s * (ug + gm5_a3 * ug ** 3) - gbp_s[c] * (x1 + damping_a3 * x1 ** 3)
           - phase_g_s[c] * x1 - gm2_s * (x2 + gm2_a3 * x2 ** 3);
  endfunction

  function automatic real current_lp(input int c, input real x1, input real x2);
    return gm1_s * (x1 + gm1_a3 * x1 ** 3) - glp_s[c] * (x2 + lp_loss_a3 * x2 ** 3);
  endfunction

  task automatic clear_state(input real u);
    v1 = 0.0;
    v2 = 0.0;
    u_last = u;
  endtask

  task automatic step;
    logic [3:0] code;
    string pins;
    real u, ug_last, ug, i1, i2, r1, r2, n1, n2, next1, next2, y, vd;
    int c;

    code = {trim3, trim2, trim1, trim0};
    u = inp - inn;

    // unpowered
    if (!(vdd - vss >= VDD_MIN && iref >= IREF_MIN)) begin
      clear_state(u);
      outp = vss;
      outn = vss;
      return;
    end

    // undriven trim or power-down pin
    if ($isunknown(code) || $isunknown(pd)) begin
      pins = "";
      if ($isunknown(pd)) pins = {pins, " pd"};
      if ($isunknown(trim3)) pins = {pins, " trim3"};
      if ($isunknown(trim2)) pins = {pins, " trim2"};
      if ($isunknown(trim1)) pins = {pins, " trim1"};
      if ($isunknown(trim0)) pins = {pins, " trim0"};
      if (pins != warned_pins)
        $warning("biquad: X or Z on%s, outputs are NaN", pins);
      warned_pins = pins;
      clear_state(u);
      outp = 0.0 / 0.0;
      outn = 0.0 / 0.0;
      return;
    end
    warned_pins = "";

    // Power-down clears both integrators and holds both outputs at the output common
    // mode with no differential signal. The filter's outputs also sit together then, but
    // at a level its leakage sets, which the model does not follow. Nor does it model the
    // wake-up: once pd falls it runs from rest at the next step, while the filter needs the
    // start-up time of its transistor start-up bench.
    if (pd) begin
      clear_state(u);
      outp = vocm_v;
      outn = vocm_v;
      return;
    end

    // The cubic terms make the step implicit, so it is solved by a few passes of the
    // linear step with the new state's currents and charges taken from the pass before.
    // Each node's charge is C (v + a3 v^3), so its cubic part moves to the right side.
    c = code;
    ug_last = coupling * u_last;
    ug = coupling * u;
    i1 = current_bp(c, ug_last, v1, v2);
    i2 = current_lp(c, v1, v2);
    next1 = v1;
    next2 = v2;
    for (int pass = 0; pass < PASSES; pass++) begin
      // the nonlinear part of the new state's currents
      n1 = current_bp(c, ug, next1, next2) + (gbp_s[c] + phase_g_s[c]) * next1 + gm2_s * next2;
      n2 = current_lp(c, next1, next2) - gm1_s * next1 + glp_s[c] * next2;
      r1 = v1 + ka[c] * (i1 + n1) - ca_a3 * (next1 ** 3 - v1 ** 3);
      r2 = v2 + kb[c] * (i2 + n2) - cb_a3 * (next2 ** 3 - v2 ** 3);
      next1 = inverse[c][0] * r1 + inverse[c][1] * r2;
      next2 = inverse[c][2] * r1 + inverse[c][3] * r2;
    end
    v1 = next1;
    v2 = next2;
    u_last = u;

    // buffer
    y = buffer_gain * (v1 + buffer_a3 * v1 ** 3);
    vd = y + offset_v;
    outp = vocm_v + vd / 2.0;
    outn = vocm_v - vd / 2.0;
  endtask

  initial begin
    string file;
    real f0_max;

    // The delay rounds to the 1 ps precision, so the step uses the rounded value too.
    if (!(STEP_NS > 0.0)) $fatal(1, "biquad: STEP_NS %g is not positive", STEP_NS);
    step_s = $rtoi(STEP_NS * 1e3 + 0.5) * 1e-12;
    if (step_s == 0.0) $fatal(1, "biquad: STEP_NS %g is below the 1 ps precision", STEP_NS);

    file = PARAM_FILE;
    if (file == "" && !$value$plusargs("params=%s", file))
      $fatal(1, "biquad: no parameter file, set PARAM_FILE or +params=FILE");
    load(file);

    f0_max = 0.0;
    for (int c = 0; c < 16; c++) begin
      derive(c);
      if (f0_hz[c] > f0_max) f0_max = f0_hz[c];
    end
    if (1.0 / (f0_max * step_s) < 20.0)
      $fatal(1, "biquad: STEP_NS %g gives %.1f steps a period at F0 %g Hz, at least 20 needed",
             STEP_NS, 1.0 / (f0_max * step_s), f0_max);
    for (int c = 0; c < 16; c++) prepare_code(c);

    clear_state(0.0);
    warned_pins = "";

    // The first step comes one step after time 0, so that it sees the pins that the
    // chip's own initial blocks set at time 0.
    forever begin
      #(step_s * 1e9);
      step();
    end
  end

endmodule
