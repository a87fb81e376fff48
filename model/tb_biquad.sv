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
  logic trim0, trim1, trim2, trim3;

  biquad #(.PARAM_FILE(PARAM_FILE), .STEP_NS(STEP_NS)) dut (
    .inp(inp), .inn(inn), .outp(outp), .outn(outn),
    .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3),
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
    advance($rtoi(15.0 * dut.q / (PI * dut.f0_hz[code]) / (STEP_NS * 1e-9)) + 1);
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

  // closed-form band-pass K (w0/Q) s / (s^2 + (w0/Q) s + w0^2)
  function automatic real response_gain(input real f, input real f0);
    real w, w0;
    w = 2.0 * PI * f;
    w0 = 2.0 * PI * f0;
    return 10.0 ** (dut.gain_db / 20.0) * (w0 / dut.q) * w
           / $hypot(w0 * w0 - w * w, w * w0 / dut.q);
  endfunction

  function automatic real response_phase(input real f, input real f0);
    real w, w0;
    w = 2.0 * PI * f;
    w0 = 2.0 * PI * f0;
    return 90.0 - $atan2(w * w0 / dut.q, w0 * w0 - w * w) * 180.0 / PI;
  endfunction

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

  task automatic check_tone(input string name, input real f, input real f0);
    real gain;
    set_tones(f, 0.01, 0.0, 0.0);
    settle();
    measure(f, f, f, window(f));
    gain = response_gain(f, f0);
    check({name, ", gain"}, amplitude(0) / 0.01, gain, 0.005 * gain);
    check_phase({name, ", phase (deg)"}, phase_deg(0), response_phase(f, f0));
  endtask

  task automatic check_at_rest(input string name);
    real vd;
    vd = outp - outn;
    check(name, vd, dut.offset_v, 1e-9);
  endtask

  initial begin
    real f0_a, f0_b, vd_before, a1, a2, expected, im3_phase;

    vdd = 1.2;
    vss = 0.0;
    iref = 10e-6;
    set_code(CODE_A);
    set_tones(0.0, 0.0, 0.0, 0.0);
    inp = IN_CM;
    inn = IN_CM;
    #(STEP_NS / 2.0);
    f0_a = dut.f0_hz[CODE_A];
    f0_b = dut.f0_hz[CODE_B];

    // offset and common mode at rest
    advance(10);
    measure(1e6, 1e6, 1e6, 100e-9);
    check("output offset at rest (V)", sum_vd / samples, dut.offset_v,
          0.005 * (dut.offset_v < 0.0 ? -dut.offset_v : dut.offset_v) + 1e-9);
    check("output common mode at rest (V)", sum_cm / samples, dut.vocm_v, 1e-6);

    // one tone at F0 and an octave either side
    check_tone("code 6, tone at F0", f0_a, f0_a);
    check("code 6, tone at F0, gain is K", amplitude(0) / 0.01, 10.0 ** (dut.gain_db / 20.0),
          0.005 * 10.0 ** (dut.gain_db / 20.0));
    check("code 6, tone at F0, output offset (V)", sum_vd / samples, dut.offset_v, 1e-5);
    check("code 6, tone at F0, output common mode (V)", sum_cm / samples, dut.vocm_v, 1e-6);
    check_tone("code 6, tone at F0/2", f0_a / 2.0, f0_a);
    check_tone("code 6, tone at 2 F0", 2.0 * f0_a, f0_a);

    // code change under a tone, state kept across it
    check_tone("code 6, tone at F0 of code 12", f0_b, f0_a);
    vd_before = outp - outn;
    set_code(CODE_B);
    advance(1);
    check("code 6 to 12, output step across the change (V)", outp - outn - vd_before, 0.0,
          2.0 * max_delta);
    settle();
    measure(f0_b, f0_b, f0_b, window(f0_b));
    check("code 12, tone at F0 after the change, gain", amplitude(0) / 0.01,
          10.0 ** (dut.gain_db / 20.0), 0.005 * 10.0 ** (dut.gain_db / 20.0));
    check_phase("code 12, tone at F0 after the change, phase (deg)", phase_deg(0), 0.0);
    check_tone("code 12, tone at F0 of code 6", f0_a, f0_b);
    set_code(CODE_A);

    // Two-tone IM3, 100 mV pp each at 19 and 21 MHz, product at 17 MHz. The expected
    // product takes the band-pass amplitudes from the closed form, because the output
    // tones are themselves compressed by the cubic term (about 0.8% each here).
    set_tones(19e6, 0.05, 21e6, 0.05);
    settle();
    measure(19e6, 21e6, 17e6, 1e-6);
    a1 = 0.05 * response_gain(19e6, f0_a);
    a2 = 0.05 * response_gain(21e6, f0_a);
    expected = 0.75 * (dut.a3_per_v2 < 0.0 ? -dut.a3_per_v2 : dut.a3_per_v2) * a1 * a1 * a2;
    check("code 6, IM3 at 17 MHz (dBV)", 20.0 * $log10(amplitude(2)), 20.0 * $log10(expected), 0.3);
    im3_phase = 2.0 * phase_deg(0) - phase_deg(1) + (dut.a3_per_v2 < 0.0 ? 180.0 : 0.0);
    check_phase("code 6, IM3 at 17 MHz, phase (deg)", phase_deg(2), im3_phase);
    $display("IM3 at 17 MHz is %.2f dBc of the 19 MHz tone",
             20.0 * $log10(amplitude(2) / amplitude(0)));

    // undriven trim pins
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
    nan_expected = 0;
    check_at_rest("trim0 driven again, state cleared, output (V)");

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
