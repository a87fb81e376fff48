`timescale 1ns/1ps

// Two-tone run of the biquad model, for IM3 against tone level.
module twotone #(
  parameter real STEP_NS = 0.1
);
  localparam real PI = 3.14159265358979323846;
  localparam real IN_CM = 0.6;
  localparam real WINDOW_MIN_S = 1e-6;
  localparam int WINDOW_TRIES = 1000;
  localparam real WHOLE_CYCLES = 1e-6;

  real inp, inn, outp, outn;
  real iref = 10e-6;
  real vdd = 1.2;
  real vss = 0.0;
  logic trim0, trim1, trim2, trim3;
  logic pd = 1'b0;

  // PARAM_FILE is left empty, so the model reads +params=FILE itself.
  biquad #(.STEP_NS(STEP_NS)) dut (
    .inp(inp), .inn(inn), .outp(outp), .outn(outn),
    .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3), .pd(pd),
    .iref(iref), .vdd(vdd), .vss(vss));

  // plusargs
  task automatic plus_real(input string name, output real value);
    string word, rest;
    if (!$value$plusargs({name, "=%s"}, word)) $fatal(1, "twotone: +%s missing", name);
    if ($sscanf(word, "%g%s", value, rest) != 1 || !(value - value == 0.0))
      $fatal(1, "twotone: +%s=%s is not a number", name, word);
  endtask

  // Icarus reads x and z as digits, so an unknown result is refused too.
  task automatic plus_int(input string name, output integer value);
    string word, rest;
    if (!$value$plusargs({name, "=%s"}, word)) $fatal(1, "twotone: +%s missing", name);
    if ($sscanf(word, "%d%s", value, rest) != 1 || $isunknown(value))
      $fatal(1, "twotone: +%s=%s is not an integer", name, word);
  endtask

  function automatic real cycles_off(input real cycles);
    real off;
    off = cycles - $floor(cycles + 0.5);
    return off < 0.0 ? -off : off;
  endfunction

  initial begin
    string file;
    integer code;
    int settle_steps, window_steps, periods;
    real f1, f2, amp, h, t, u, vd, f_top, f_low, window, q, f0;
    real freq [0:3];
    real sum_sin [0:3];
    real sum_cos [0:3];

    if (!$value$plusargs("params=%s", file)) $fatal(1, "twotone: +params=FILE missing");
    plus_int("code", code);
    plus_real("f1_hz", f1);
    plus_real("f2_hz", f2);
    plus_real("amp_v", amp);
    h = STEP_NS * 1e-9;
    if (code < 0 || code > 15) $fatal(1, "twotone: +code=%0d is not 0 to 15", code);
    if (!(amp > 0.0)) $fatal(1, "twotone: +amp_v=%g is not positive", amp);
    if (!(f1 > 0.0 && f2 > 0.0)) $fatal(1, "twotone: +f1_hz and +f2_hz must be positive");
    if (f1 == f2) $fatal(1, "twotone: +f1_hz and +f2_hz are the same tone");
    if (!(2.0 * f1 > f2 && 2.0 * f2 > f1))
      $fatal(1, "twotone: a third-order product of %g Hz and %g Hz falls at or below 0 Hz", f1, f2);

    freq[0] = f1;
    freq[1] = f2;
    freq[2] = 2.0 * f1 - f2;
    freq[3] = 2.0 * f2 - f1;
    f_top = f1 > f2 ? freq[2] : freq[3];
    f_low = f1 < f2 ? f1 : f2;
    if (1.0 / (f_top * h) < 20.0)
      $fatal(1, "twotone: fewer than 20 steps of %g ns a period at %g Hz", STEP_NS, f_top);

    // The window is the first whole number of f1 periods from 1 us on that is also a
    // whole number of steps and of f2 periods, so every bin falls on whole cycles.
    window_steps = 0;
    periods = $rtoi($ceil(WINDOW_MIN_S * f1 - WHOLE_CYCLES));
    for (int i = 0; i < WINDOW_TRIES && window_steps == 0; i++) begin
      window = (periods + i) / f1;
      window = $rtoi(window / h + 0.5) * h;
      if (cycles_off(f1 * window) < WHOLE_CYCLES && cycles_off(f2 * window) < WHOLE_CYCLES)
        window_steps = $rtoi(window / h + 0.5);
    end
    if (window_steps == 0)
      $fatal(1, "twotone: %g Hz and %g Hz share no whole number of periods within %0d periods of f1",
             f1, f2, periods + WINDOW_TRIES - 1);

    {trim3, trim2, trim1, trim0} = code[3:0];
    inp = IN_CM;
    inn = IN_CM;
    for (int k = 0; k < 4; k++) begin
      sum_sin[k] = 0.0;
      sum_cos[k] = 0.0;
    end

    // Inputs change and outputs are read half a step away from the model's steps, and
    // the settling time (15 Q / (pi f) at the lower tone or F0, whichever is lower) is
    // taken after the model has read its parameter file at time 0.
    #(STEP_NS / 2.0);
    // Icarus cannot generate both array reads inside one expression, so they are copied.
    q = dut.q[code];
    f0 = dut.f0_hz[code];
    settle_steps = $rtoi(15.0 * q / (PI * (f_low < f0 ? f_low : f0)) / h) + 1;
    for (int n = 0; n < settle_steps + window_steps; n++) begin
      t = ($realtime - STEP_NS / 2.0) * 1e-9;
      if (n >= settle_steps) begin
        vd = outp - outn;
        for (int k = 0; k < 4; k++) begin
          sum_sin[k] += vd * $sin(2.0 * PI * freq[k] * t);
          sum_cos[k] += vd * $cos(2.0 * PI * freq[k] * t);
        end
      end
      u = amp * ($sin(2.0 * PI * f1 * (t + h)) + $sin(2.0 * PI * f2 * (t + h)));
      inp = IN_CM + u / 2.0;
      inn = IN_CM - u / 2.0;
      #(STEP_NS);
    end

    // bins
    for (int k = 0; k < 4; k++) begin
      vd = 2.0 / window_steps * $hypot(sum_sin[k], sum_cos[k]);
      if (!(vd - vd == 0.0)) $fatal(1, "twotone: output not finite at %g Hz", freq[k]);
      $display("bin %.9e %.9e %.9e", freq[k], vd, $atan2(sum_cos[k], sum_sin[k]) * 180.0 / PI);
    end
    $display("done");
    $finish(0);
  end

endmodule
