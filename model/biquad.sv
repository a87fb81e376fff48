`timescale 1ns/1ps

// Timed real-number model of the gm-C band-pass biquad. Two integrators carry the
// band-pass node x1 and the low-pass node x2, stepped every STEP_NS with F0 taken from
// the corner's per-code table through the trim pins. A third-order term, the output
// offset and the common mode are added at the output. With PARAM_FILE left empty the
// model reads the file name from the plusarg +params=FILE.
module biquad #(
  // PARAM_FILE holds a string but is left untyped, because Icarus cannot pass a
  // parent's parameter into a parameter declared as string.
  parameter PARAM_FILE = "",
  parameter real STEP_NS = 0.1,
  parameter real VDD_MIN = 1.0,
  parameter real IREF_MIN = 5e-6
) (
  input real inp, inn,
  output real outp, outn,
  input logic trim0, trim1, trim2, trim3,
  input real iref,
  input real vdd, vss
);

  localparam real PI = 3.14159265358979323846;

  // corner parameters
  string corner;
  real f0_hz [0:15];
  real q, gain_db, offset_v, a3_per_v2, vocm_v;
  real gain;

  // state
  real step_s;
  real w0p [0:15];
  real x1, x2, u_last;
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
    string line, key, first, second, extra, rest;
    string keys [0:5];
    bit seen_key [0:5];
    bit seen_code [0:15];
    real value;

    keys[0] = "corner";
    keys[1] = "q";
    keys[2] = "gain_db";
    keys[3] = "offset_v";
    keys[4] = "a3_per_v2";
    keys[5] = "vocm_v";
    for (int i = 0; i < 6; i++) seen_key[i] = 0;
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
      count = $sscanf(line, "%s %s %s %s", key, first, second, extra);
      if (count <= 0) continue;

      // per-code F0
      if (key == "f0_code") begin
        if (count != 3) bad_line(file, line_no, "f0_code takes a code and an F0 in Hz");
        if ($sscanf(first, "%d%s", code, rest) != 1 || $isunknown(code) || code < 0 || code > 15)
          bad_line(file, line_no, $sformatf("code '%s' is not 0 to 15", first));
        if (seen_code[code]) bad_line(file, line_no, $sformatf("code %0d given twice", code));
        read_number(file, line_no, second, value);
        if (!(value > 0.0)) bad_line(file, line_no, $sformatf("F0 of code %0d is not positive", code));
        f0_hz[code] = value;
        seen_code[code] = 1;
        codes++;
        continue;
      end

      // one value a key
      index = -1;
      for (int i = 0; i < 6; i++)
        if (key == keys[i]) index = i;
      if (index < 0) bad_line(file, line_no, $sformatf("unknown key '%s'", key));
      if (seen_key[index]) bad_line(file, line_no, $sformatf("%s given twice", key));
      if (count != 2) bad_line(file, line_no, $sformatf("%s takes one value", key));
      seen_key[index] = 1;
      if (index == 0) begin
        corner = first;
        continue;
      end
      read_number(file, line_no, first, value);
      case (index)
        1: q = value;
        2: gain_db = value;
        3: offset_v = value;
        4: a3_per_v2 = value;
        5: vocm_v = value;
      endcase
    end
    $fclose(fd);

    // completeness
    for (int i = 0; i < 6; i++)
      if (!seen_key[i]) $fatal(1, "biquad: %s: key %s missing", file, keys[i]);
    for (int c = 0; c < 16; c++)
      if (!seen_code[c])
        $fatal(1, "biquad: %s: f0_code table has %0d entries, code %0d missing", file, codes, c);
    if (!(q > 0.0)) $fatal(1, "biquad: %s: q %g is not positive", file, q);
    gain = 10.0 ** (gain_db / 20.0);
  endtask

  task automatic step;
    logic [3:0] code;
    string pins;
    real u, w, damp, a, x1_next, y, vd;

    code = {trim3, trim2, trim1, trim0};
    u = inp - inn;

    // unpowered
    if (!(vdd - vss >= VDD_MIN && iref >= IREF_MIN)) begin
      x1 = 0.0;
      x2 = 0.0;
      u_last = u;
      outp = vss;
      outn = vss;
      return;
    end

    // undriven trim code
    if ($isunknown(code)) begin
      pins = "";
      if ($isunknown(trim3)) pins = {pins, " trim3"};
      if ($isunknown(trim2)) pins = {pins, " trim2"};
      if ($isunknown(trim1)) pins = {pins, " trim1"};
      if ($isunknown(trim0)) pins = {pins, " trim0"};
      if (pins != warned_pins)
        $warning("biquad: X or Z on%s, outputs are NaN", pins);
      warned_pins = pins;
      x1 = 0.0;
      x2 = 0.0;
      u_last = u;
      outp = 0.0 / 0.0;
      outn = 0.0 / 0.0;
      return;
    end
    warned_pins = "";

    // Trapezoidal (bilinear) step of dx1/dt = (w/Q)(K u - x1) - w x2 and dx2/dt = w x1,
    // with w the present code's w0 prewarped to (2/h) tan(w0 h/2), so that the discrete
    // peak sits exactly at F0. x1 is solved first, then x2 from it.
    w = w0p[code];
    damp = w / q;
    a = step_s / 2.0;
    x1_next = (x1 * (1.0 - a * damp - a * a * w * w) - 2.0 * a * w * x2
               + a * damp * gain * (u_last + u)) / (1.0 + a * damp + a * a * w * w);
    x2 = x2 + a * w * (x1 + x1_next);
    x1 = x1_next;
    u_last = u;

    // output stage
    y = x1 + a3_per_v2 * x1 ** 3;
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
      if (f0_hz[c] > f0_max) f0_max = f0_hz[c];
      w0p[c] = 2.0 / step_s * $tan(PI * f0_hz[c] * step_s);
    end
    if (1.0 / (f0_max * step_s) < 20.0)
      $fatal(1, "biquad: STEP_NS %g gives %.1f steps a period at F0 %g Hz, at least 20 needed",
             STEP_NS, 1.0 / (f0_max * step_s), f0_max);

    x1 = 0.0;
    x2 = 0.0;
    u_last = 0.0;
    warned_pins = "";

    // The first step comes one step after time 0, so that it sees the pins that the
    // chip's own initial blocks set at time 0.
    forever begin
      #(step_s * 1e9);
      step();
    end
  end

endmodule
