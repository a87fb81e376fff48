`timescale 1ns/1ps

// Testbench of the biquad model against its closed-form response.
module tb_biquad #(
  parameter string PARAM_FILE = "tests/cases/model/typical.params",
  parameter real STEP_NS = 0.1
);

  localparam real PI = 3.14159265358979323846;
  localparam real IN_CM = 0.6;
  // Codes 6 and 12 give each trim pin its own pair of levels, so a swap of any two
  // pins changes at least one of them.
  localparam int CODE_A = 6;
  localparam int CODE_B = 12;

  real inp, inn, outp, outn, iref, vdd, vss;
  logic trim0, trim1, trim2, trim3, pd;

  biquad #(.PARAM_FILE(PARAM_FILE), .STEP_NS(STEP_NS)) dut (
    .inp(inp), .inn(inn), .outp(outp), .outn(outn),
    .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3), .pd(pd),
    .iref(iref), .vdd(vdd), .vss(vss));

  // stimulus and correlation sums
  real tone_hz [0:1];
  real tone_v [0:1];
  real probe_hz [0:2];
  real sum_sin [0:2];
  real sum_cos [0:2];
  real sum_vd, sum_cm, last_vd, max_delta;
  int samples, code, checks, failures;
  bit measuring, nan_expected, nan_seen;

  // Inputs change and outputs are read half a step away from the model's steps, so
  // the order of the two processes never matters. Each pass reads the output of the
  // step just taken and sets the input for the next one.
  task automatic advance(input int steps);
    real t, vd, cm, u;
    repeat (steps) begin
      t = ($realtime - STEP_NS / 2.0) * 1e-9;
      vd = outp - outn;
      cm = (outp + outn) / 2.0;
      if (!nan_expected && !nan_seen && !(vd - vd == 0.0 && cm - cm == 0.0)) begin
        checks++;
        failures++;
        nan_seen = 1;
        $display("FAIL output not finite at %0t: outp %g, outn %g", $realtime, outp, outn);
      end
      if (measuring) begin
        for (int k = 0; k < 3; k++) begin
          sum_sin[k] += vd * $sin(2.0 * PI * probe_hz[k] * t);
          sum_cos[k] += vd * $cos(2.0 * PI * probe_hz[k] * t);
        end
        if (samples > 0 && (vd - last_vd > max_delta || last_vd - vd > max_delta))
          max_delta = vd > last_vd ? vd - last_vd : last_vd - vd;
        sum_vd += vd;
        sum_cm += cm;
        samples++;
      end
      last_vd = vd;

      u = 0.0;
      for (int k = 0; k < 2; k++)
        u += tone_v[k] * $sin(2.0 * PI * tone_hz[k] * (t + STEP_NS * 1e-9));
      inp = IN_CM + u / 2.0;
      inn = IN_CM - u / 2.0;
      #(STEP_NS);
    end
  endtask

  task automatic set_code(input int value);
    code = value;
    {trim3, trim2, trim1, trim0} = value[3:0];
  endtask

  task automatic set_tones(input real f1, input real amp1, input real f2, input real amp2);
    tone_hz[0] = f1;
    tone_v[0] = amp1;
    tone_hz[1] = f2;
    tone_v[1] = amp2;
  endtask

  // 15 time constants of the poles, Q / (pi F0) each
  task automatic settle;
    advance($rtoi(15.0 * dut.q[code] / (PI * dut.f0_hz[code]) / (STEP_NS * 1e-9)) + 1);
  endtask

  task automatic measure(input real f1, input real f2, input real f3, input real window_s);
    probe_hz[0] = f1;
    probe_hz[1] = f2;
    probe_hz[2] = f3;
    for (int k = 0; k < 3; k++) begin
      sum_sin[k] = 0.0;
      sum_cos[k] = 0.0;
    end
    sum_vd = 0.0;
    sum_cm = 0.0;
    max_delta = 0.0;
    samples = 0;
    measuring = 1;
    advance($rtoi(window_s / (STEP_NS * 1e-9) + 0.5));
    measuring = 0;
  endtask

  // whole periods spanning at least 0.5 us
  function automatic real window(input real f);
    return $ceil(0.5e-6 * f) / f;
  endfunction

  function automatic real amplitude(input int k);
    return 2.0 / samples * $hypot(sum_sin[k], sum_cos[k]);
  endfunction

  function automatic real phase_deg(input int k);
    return $atan2(sum_cos[k], sum_sin[k]) * 180.0 / PI;
  endfunction

  // complex arithmetic on pairs of reals
  task automatic cmul(input real ar, ai, br, bi, output real re, im);
    re = ar * br - ai * bi;
    im = ar * bi + ai * br;
  endtask

  task automatic cdiv(input real ar, ai, br, bi, output real re, im);
    real d;
    d = br * br + bi * bi;
    re = (ar * br + ai * bi) / d;
    im = (ai * br - ar * bi) / d;
  endtask

  // The closed form is written from the block figures alone: the node equations
  // (s Ca + Gd) v1 + Gm2 v2 = i1 and -Gm1 v1 + (s Cb + Glp) v2 = i2, with Gd the damping
  // and the loop's phase conductance. It gives v1 and v2 for currents i1 and i2.
  task automatic nodes(input int c, input real f, input real i1r, i1i, i2r, i2i,
                       output real v1r, v1i, v2r, v2i);
    real w, ar, ai, dr, di, pr, pi_, qr, qi;
    w = 2.0 * PI * f;
    ar = dut.gbp_s[c] + dut.phase_g_s[c];
    ai = w * dut.ca_f[c];
    cmul(ar, ai, dut.glp_s[c], w * dut.cb_f[c], dr, di);
    dr = dr + dut.gm1_s * dut.gm2_s;
    // v1 = ((s Cb + Glp) i1 - Gm2 i2) / det, v2 = (Gm1 i1 + (s Ca + Gd) i2) / det
    cmul(dut.glp_s[c], w * dut.cb_f[c], i1r, i1i, pr, pi_);
    cdiv(pr - dut.gm2_s * i2r, pi_ - dut.gm2_s * i2i, dr, di, v1r, v1i);
    cmul(ar, ai, i2r, i2i, qr, qi);
    cdiv(dut.gm1_s * i1r + qr, dut.gm1_s * i1i + qi, dr, di, v2r, v2i);
  endtask

  // output for 1 V at the input
  task automatic response(input real f, input int c, output real gain, output real phase);
    real v1r, v1i, v2r, v2i, k;
    k = dut.coupling * dut.gm5_s;
    nodes(c, f, k, 0.0, 0.0, 0.0, v1r, v1i, v2r, v2i);
    gain = dut.buffer_gain * $hypot(v1r, v1i);
    phase = $atan2(v1i, v1r) * 180.0 / PI;
  endtask

  // The sine tones' phasors go through every cubic term as (3/4) a3 X1^2 conj(X2) at
  // 2 f1 - f2, each injected where its cell drives (a node's charge as j w times it), and
  // the buffer's term at the output.
  task automatic im3_closed_form(input int c, input real f1, input real f2, input real amp,
                                 output real mag, output real phase);
    real k, g, w3, a1r, a1i, a2r, a2i, b1r, b1i, b2r, b2i, tr, ti, sr, si;
    real bpr, bpi, lpr, lpi, v1r, v1i, v2r, v2i, outr, outi;
    k = dut.coupling * dut.gm5_s * amp;
    nodes(c, f1, k, 0.0, 0.0, 0.0, a1r, a1i, b1r, b1i);
    nodes(c, f2, k, 0.0, 0.0, 0.0, a2r, a2i, b2r, b2i);
    g = dut.coupling * amp;
    w3 = 2.0 * PI * (2.0 * f1 - f2);

    // band-pass node: Gm5 from its gates, the damping, Ca and Gm2; low-pass node: Gm1,
    // the loss and Cb
    cube(g, 0.0, g, 0.0, sr, si);
    bpr = dut.gm5_s * dut.gm5_a3 * sr;
    bpi = dut.gm5_s * dut.gm5_a3 * si;
    cube(a1r, a1i, a2r, a2i, sr, si);
    bpr = bpr - dut.gbp_s[c] * dut.damping_a3 * sr + w3 * dut.ca_f[c] * dut.ca_a3 * si;
    bpi = bpi - dut.gbp_s[c] * dut.damping_a3 * si - w3 * dut.ca_f[c] * dut.ca_a3 * sr;
    lpr = dut.gm1_s * dut.gm1_a3 * sr;
    lpi = dut.gm1_s * dut.gm1_a3 * si;
    tr = dut.buffer_gain * dut.buffer_a3 * sr;
    ti = dut.buffer_gain * dut.buffer_a3 * si;
    cube(b1r, b1i, b2r, b2i, sr, si);
    bpr = bpr - dut.gm2_s * dut.gm2_a3 * sr;
    bpi = bpi - dut.gm2_s * dut.gm2_a3 * si;
    lpr = lpr - dut.glp_s[c] * dut.lp_loss_a3 * sr + w3 * dut.cb_f[c] * dut.cb_a3 * si;
    lpi = lpi - dut.glp_s[c] * dut.lp_loss_a3 * si - w3 * dut.cb_f[c] * dut.cb_a3 * sr;

    nodes(c, 2.0 * f1 - f2, bpr, bpi, lpr, lpi, v1r, v1i, v2r, v2i);
    outr = dut.buffer_gain * v1r + tr;
    outi = dut.buffer_gain * v1i + ti;
    mag = $hypot(outr, outi);
    phase = $atan2(outi, outr) * 180.0 / PI;
  endtask

  // (3/4) a^2 conj(b) of two phasors
  task automatic cube(input real ar, ai, br, bi, output real re, im);
    real sr, si;
    cmul(ar, ai, ar, ai, sr, si);
    cmul(sr, si, br, -bi, re, im);
    re = 0.75 * re;
    im = 0.75 * im;
  endtask

  // checks
  task automatic check(input string name, input real value, input real expected,
                       input real tolerance);
    checks++;
    if (value - expected <= tolerance && expected - value <= tolerance)
      $display("PASS %s: %.6g, expected %.6g", name, value, expected);
    else begin
      failures++;
      $display("FAIL %s: %.6g, expected %.6g within %.3g", name, value, expected, tolerance);
    end
  endtask

  task automatic check_phase(input string name, input real value, input real expected);
    real error;
    error = value - expected;
    error = error - 360.0 * $floor(error / 360.0 + 0.5);
    check(name, expected + error, expected, 1.0);
  endtask

  task automatic check_true(input string name, input bit condition);
    checks++;
    if (condition) $display("PASS %s", name);
    else begin
      failures++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic check_tone(input string name, input real f);
    real gain, phase;
    set_tones(f, 0.01, 0.0, 0.0);
    settle();
    measure(f, f, f, window(f));
    response(f, code, gain, phase);
    check({name, ", gain"}, amplitude(0) / 0.01, gain, 0.005 * gain);
    check_phase({name, ", phase (deg)"}, phase_deg(0), phase);
  endtask

  task automatic check_at_rest(input string name);
    real vd;
    vd = outp - outn;
    check(name, vd, dut.offset_v, 1e-9);
  endtask

  initial begin
    real f0_a, f0_b, vd_before, expected, expected_phase, w0, gd, q_form;

    vdd = 1.2;
    vss = 0.0;
    iref = 10e-6;
    pd = 1'b0;
    set_code(CODE_A);
    set_tones(0.0, 0.0, 0.0, 0.0);
    inp = IN_CM;
    inn = IN_CM;
    #(STEP_NS / 2.0);
    f0_a = dut.f0_hz[CODE_A];
    f0_b = dut.f0_hz[CODE_B];

    // The model's F0 and Q against the architecture's equations, which leave out the
    // product of the two nodes' losses (about 0.2% of F0) and refer the loss on Cb to Ca.
    w0 = $sqrt(dut.gm1_s * dut.gm2_s / (dut.ca_f[CODE_A] * dut.cb_f[CODE_A]));
    gd = dut.gbp_s[CODE_A] + dut.glp_s[CODE_A] * dut.ca_f[CODE_A] / dut.cb_f[CODE_A];
    q_form = w0 * dut.ca_f[CODE_A] / gd;
    q_form = q_form / (1.0 - q_form * (-(dut.gm1_phase_deg + dut.gm2_phase_deg)) * PI / 180.0
                                    * w0 / (2.0 * PI * 20e6));
    check("code 6, F0 against sqrt(Gm1 Gm2 / (Ca Cb)) (Hz)", f0_a, w0 / (2.0 * PI), 0.005 * f0_a);
    check("code 6, Q against w0 Ca / Gd moved by the loop's phase", dut.q[CODE_A], q_form,
          0.01 * q_form);

    // offset and common mode at rest
    advance(10);
    measure(1e6, 1e6, 1e6, 100e-9);
    check("output offset at rest (V)", sum_vd / samples, dut.offset_v,
          0.005 * (dut.offset_v < 0.0 ? -dut.offset_v : dut.offset_v) + 1e-9);
    check("output common mode at rest (V)", sum_cm / samples, dut.vocm_v, 1e-6);

    // one tone at F0 and an octave either side
    check_tone("code 6, tone at F0", f0_a);
    check("code 6, tone at F0, gain is the model's gain at F0", amplitude(0) / 0.01, dut.gain[CODE_A],
          0.005 * dut.gain[CODE_A]);
    check("code 6, tone at F0, output offset (V)", sum_vd / samples, dut.offset_v, 1e-5);
    check("code 6, tone at F0, output common mode (V)", sum_cm / samples, dut.vocm_v, 1e-6);
    check_tone("code 6, tone at F0/2", f0_a / 2.0);
    check_tone("code 6, tone at 2 F0", 2.0 * f0_a);

    // code change under a tone, state kept across it
    check_tone("code 6, tone at F0 of code 12", f0_b);
    vd_before = outp - outn;
    set_code(CODE_B);
    advance(1);
    check("code 6 to 12, output step across the change (V)", outp - outn - vd_before, 0.0,
          2.0 * max_delta);
    settle();
    measure(f0_b, f0_b, f0_b, window(f0_b));
    response(f0_b, CODE_B, expected, expected_phase);
    check("code 12, tone at F0 after the change, gain", amplitude(0) / 0.01, expected,
          0.005 * expected);
    check_phase("code 12, tone at F0 after the change, phase (deg)", phase_deg(0), expected_phase);
    check_tone("code 12, tone at F0 of code 6", f0_a);
    set_code(CODE_A);

    // Two-tone IM3, 100 mV pp each at 19 and 21 MHz, product at 17 MHz. The closed form
    // takes each cubic term to first order; the tones' own compression, about 1% here,
    // moves the product by a few tenths of a dB.
    set_tones(19e6, 0.05, 21e6, 0.05);
    settle();
    measure(19e6, 21e6, 17e6, 1e-6);
    im3_closed_form(CODE_A, 19e6, 21e6, 0.05, expected, expected_phase);
    check("code 6, IM3 at 17 MHz (dBV)", 20.0 * $log10(amplitude(2)), 20.0 * $log10(expected), 0.3);
    check_phase("code 6, IM3 at 17 MHz, phase (deg)", phase_deg(2), expected_phase);
    $display("IM3 at 17 MHz is %.2f dBc of the 19 MHz tone",
             20.0 * $log10(amplitude(2) / amplitude(0)));

    // undriven trim and power-down pins
    set_tones(0.0, 0.0, 0.0, 0.0);
    nan_expected = 1;
    trim2 = 1'bx;
    advance(2);
    check_true("trim2 X gives NaN on outp and outn", outp != outp && outn != outn);
    set_code(CODE_A);
    advance(1);
    check_true("trim2 driven again gives finite outputs", outp == outp && outn == outn);
    trim0 = 1'bz;
    advance(2);
    check_true("trim0 Z gives NaN on outp and outn", outp != outp && outn != outn);
    set_code(CODE_A);
    advance(1);
    pd = 1'bx;
    advance(2);
    check_true("pd X gives NaN on outp and outn", outp != outp && outn != outn);
    pd = 1'b0;
    advance(1);
    nan_expected = 0;
    check_at_rest("pd driven low again, state cleared, output (V)");

    // power-down under a tone
    set_tones(f0_a, 0.01, 0.0, 0.0);
    advance(1000);
    pd = 1'b1;
    advance(2);
    check_true("pd high puts outp and outn at the output common mode",
               outp == dut.vocm_v && outn == dut.vocm_v);
    check_true("pd high clears both integrators", dut.v1 == 0.0 && dut.v2 == 0.0);
    set_tones(0.0, 0.0, 0.0, 0.0);
    advance(2);
    pd = 1'b0;
    advance(1);
    check_at_rest("pd low again, state cleared, output (V)");

    // supply below VDD_MIN under a tone, with vss raised
    set_tones(f0_a, 0.01, 0.0, 0.0);
    advance(1000);
    vdd = 0.9;
    vss = 0.1;
    advance(2);
    check_true("vdd - vss of 0.8 V puts outp and outn at vss", outp == vss && outn == vss);
    set_tones(0.0, 0.0, 0.0, 0.0);
    advance(2);
    vdd = 1.2;
    vss = 0.0;
    advance(1);
    check_at_rest("power restored, state cleared, output (V)");

    // iref below IREF_MIN under a tone
    set_tones(f0_a, 0.01, 0.0, 0.0);
    advance(1000);
    iref = 1e-6;
    advance(2);
    check_true("iref of 1 uA puts outp and outn at vss", outp == vss && outn == vss);
    set_tones(0.0, 0.0, 0.0, 0.0);
    advance(2);
    iref = 10e-6;
    advance(1);
    check_at_rest("iref restored, state cleared, output (V)");

    if (failures == 0) begin
      $display("PASS all %0d checks", checks);
      $finish;
    end
    $fatal(1, "FAIL %0d of %0d checks", failures, checks);
  end

endmodule
