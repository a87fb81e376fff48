`timescale 1ns/1ps

// Tone sweep of the biquad model for the characterisation scripts.
module sweep #(
  parameter real STEP_NS = 0.1
);
  localparam real PI = 3.14159265358979323846;
  localparam real IN_CM = 0.6;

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
  task automatic plus_real(input string name, input bit required, inout real value);
    string word, rest;
    if (!$value$plusargs({name, "=%s"}, word)) begin
      if (required) $fatal(1, "sweep: +%s missing", name);
      return;
    end
    if ($sscanf(word, "%g%s", value, rest) != 1 || !(value - value == 0.0))
      $fatal(1, "sweep: +%s=%s is not a number", name, word);
  endtask

  // Icarus reads x and z as digits, so an unknown result is refused too.
  task automatic plus_int(input string name, inout integer value);
    string word, rest;
    if (!$value$plusargs({name, "=%s"}, word)) $fatal(1, "sweep: +%s missing", name);
    if ($sscanf(word, "%d%s", value, rest) != 1 || $isunknown(value))
      $fatal(1, "sweep: +%s=%s is not an integer", name, word);
  endtask

  initial begin
    string file;
    integer code, points;
    int settle_steps, window_steps;
    real fstart, fstop, amp, f, h, t, u, vd, sum_sin, sum_cos, gain, phase;

    if (!$value$plusargs("params=%s", file)) $fatal(1, "sweep: +params=FILE missing");
    plus_int("code", code);
    plus_int("points", points);
    plus_real("fstart_hz", 1, fstart);
    plus_real("fstop_hz", 1, fstop);
    amp = 0.01;
    plus_real("amp_v", 0, amp);
    h = STEP_NS * 1e-9;
    if (code < 0 || code > 15) $fatal(1, "sweep: +code=%0d is not 0 to 15", code);
    if (points < 1) $fatal(1, "sweep: +points=%0d is below 1", points);
    if (!(fstart > 0.0 && fstop > 0.0)) $fatal(1, "sweep: +fstart_hz and +fstop_hz must be positive");
    if (!(amp > 0.0)) $fatal(1, "sweep: +amp_v=%g is not positive", amp);
    if (1.0 / ((fstart > fstop ? fstart : fstop) * h) < 20.0)
      $fatal(1, "sweep: fewer than 20 steps of %g ns a period at the highest tone", STEP_NS);

    {trim3, trim2, trim1, trim0} = code[3:0];
    inp = IN_CM;
    inn = IN_CM;

    // Inputs change and outputs are read half a step away from the model's steps.
    #(STEP_NS / 2.0);
    for (int i = 0; i < points; i++) begin
      f = points == 1 ? fstart : fstart * (fstop / fstart) ** (i / (points - 1.0));

      // settle for 15 Q / (pi f) or 15 Q / (pi F0), whichever is longer, then
      // measure over whole periods spanning at least 0.5 us
      settle_steps = $rtoi(15.0 * dut.q[code] / (PI * (f < dut.f0_hz[code] ? f : dut.f0_hz[code])) / h) + 1;
      window_steps = $rtoi($ceil(0.5e-6 * f) / f / h + 0.5);
      sum_sin = 0.0;
      sum_cos = 0.0;
      for (int n = 0; n < settle_steps + window_steps; n++) begin
        t = ($realtime - STEP_NS / 2.0) * 1e-9;
        if (n >= settle_steps) begin
          vd = outp - outn;
          sum_sin += vd * $sin(2.0 * PI * f * t);
          sum_cos += vd * $cos(2.0 * PI * f * t);
        end
        u = amp * $sin(2.0 * PI * f * (t + h));
        inp = IN_CM + u / 2.0;
        inn = IN_CM - u / 2.0;
        #(STEP_NS);
      end

      gain = 2.0 / window_steps * $hypot(sum_sin, sum_cos) / amp;
      phase = $atan2(sum_cos, sum_sin) * 180.0 / PI;
      if (!(gain - gain == 0.0)) $fatal(1, "sweep: output not finite at %g Hz", f);
      $display("tone %.9e %.9e %.9e", f, gain, phase);
    end
    $display("done");
    $finish(0);
  end

endmodule
