#!/usr/bin/env python3
"""IM3 against tone level and the response at every trim code, from the model run on each corner's model.params."""

from __future__ import annotations

import argparse
import importlib.util
import math
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PROG = "model_sweep.py"
ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
CODES = 16

# two-tone runs
F1_HZ = 19e6
F2_HZ = 21e6
LEVELS_MV = (25, 50, 100, 150, 200)
IM3_LIMIT_DBC = -36.0
CLOSED_FORM_TOLERANCE_DB = 0.01

# Each code's sweep is a log grid centred on its table F0 with two steps from the peak
# to either -3 dB point, so the -3 dB points of a model that matches its table fall on
# grid points. Nine points reach two steps past them.
STEPS_TO_EDGE = 2
SWEEP_POINTS = 9

BIN_RE = re.compile(r"^bin\s+(\S+)\s+(\S+)\s+(\S+)$")
PARAM_KEYS = ("corner", "q", "gain_db", "offset_v", "a3_per_v2", "vocm_v")


def load_bench():
    path = ROOT / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


class SweepError(Exception):
    """A file is missing or garbled, or a run failed; the message says which."""


@dataclass
class Params:
    corner: str
    table: list[float]
    q: float
    gain_db: float
    offset_v: float
    a3_per_v2: float
    vocm_v: float


# --------------------------------------------------------------------------
# parameter file


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{where}: {text!r} is not finite")
    return value


def read_params(path: Path) -> Params:
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    values: dict[str, str] = {}
    table: dict[int, float] = {}
    for line_no, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{line_no}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key = words[0]
        if key == "f0_code" and len(words) == 3 and re.fullmatch(r"\d+", words[1]):
            code = int(words[1])
            if code >= CODES or code in table:
                raise SweepError(f"{where}: code {code} is out of range or given twice")
            table[code] = number(words[2], where)
            if not table[code] > 0:
                raise SweepError(f"{where}: F0 of code {code} is not positive")
        elif key in PARAM_KEYS and len(words) == 2 and key not in values:
            values[key] = words[1]
        else:
            raise SweepError(f"{where}: unparsed line {line.strip()!r}")

    missing = [k for k in PARAM_KEYS if k not in values] + \
              [f"f0_code {c}" for c in range(CODES) if c not in table]
    if missing:
        raise SweepError(f"{path}: no {', '.join(missing)}")
    p = Params(values["corner"], [table[c] for c in range(CODES)],
               *(number(values[k], f"{path}: {k}") for k in PARAM_KEYS[1:]))
    if not p.q > 0:
        raise SweepError(f"{path}: q {p.q} is not positive")
    if p.a3_per_v2 == 0:
        raise SweepError(f"{path}: a3_per_v2 is 0, so there is no IM3 to measure")
    return p


# --------------------------------------------------------------------------
# two-tone arithmetic


def bandpass_gain(f: float, f0: float, q: float, gain_db: float) -> float:
    """Magnitude of the model's linear response from the input to the band-pass node."""
    return 10 ** (gain_db / 20) / math.sqrt(1 + q * q * (f / f0 - f0 / f) ** 2)


def im3_dbc(tone1: float, tone2: float, low: float, high: float) -> float:
    """The worse product over the weaker tone, all output amplitudes."""
    if not (tone1 > 0 and tone2 > 0 and low > 0 and high > 0):
        raise SweepError(f"a bin is empty (tones {tone1:g}, {tone2:g}, products {low:g}, {high:g})")
    return 20 * math.log10(max(low, high) / min(tone1, tone2))


def slope(level_a: float, im3_a: float, level_b: float, im3_b: float) -> float:
    """Change of IM3 in dB for each dB of tone level."""
    return (im3_b - im3_a) / (20 * math.log10(level_b / level_a))


def closed_form_im3(a3: float, gain1: float, gain2: float, level_v: float) -> float:
    """IM3 of y = x + a3 x^3 for two tones of level_v peak-to-peak differential each.

    The products are (3/4) a3 A1^2 A2 and (3/4) a3 A2^2 A1, with A1 and A2 the tones
    at the band-pass node. We divide by the output tones with the cubic's own
    compression, (3/4) a3 (A1^2 + 2 A2^2), because it moves the level at -36 dBc by
    about 0.2 dB.
    """
    c = 0.75 * a3
    amp1, amp2 = gain1 * level_v / 2, gain2 * level_v / 2
    out1 = amp1 * (1 + c * (amp1 ** 2 + 2 * amp2 ** 2))
    out2 = amp2 * (1 + c * (amp2 ** 2 + 2 * amp1 ** 2))
    low, high = abs(c) * amp1 ** 2 * amp2, abs(c) * amp2 ** 2 * amp1
    return im3_dbc(abs(out1), abs(out2), low, high)


def level_for_im3(a3: float, gain1: float, gain2: float, target_dbc: float) -> float:
    """Tone level (V peak-to-peak differential) at which closed_form_im3 reaches target_dbc.

    With s the square of the tone amplitude at the input, each tone's ratio is linear in
    s over a linear function of s, and the IM3 is the larger of the two ratios, so the
    level is the smaller of their roots.
    """
    c = 0.75 * a3
    ratio = 10 ** (target_dbc / 20)
    worse = max(gain1 ** 2 * gain2, gain2 ** 2 * gain1)
    roots = []
    for own, other in ((gain1, gain2), (gain2, gain1)):
        denominator = abs(c) * worse - ratio * c * own * (own ** 2 + 2 * other ** 2)
        if denominator > 0:
            roots.append(ratio * own / denominator)
    if not roots:
        raise SweepError(f"IM3 never reaches {target_dbc} dBc with a3 = {a3:g} /V^2")
    return 2 * math.sqrt(min(roots))


def parse_bins(text: str, where: str) -> list[float]:
    """Output amplitudes at f1, f2, 2 f1 - f2 and 2 f2 - f1 from a two-tone run."""
    expected = (F1_HZ, F2_HZ, 2 * F1_HZ - F2_HZ, 2 * F2_HZ - F1_HZ)
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "done":
        raise SweepError(f"{where}: the two-tone run did not finish")
    if len(lines) != len(expected) + 1:
        raise SweepError(f"{where}: {len(lines) - 1} lines before 'done', expected {len(expected)} bins")
    amplitudes = []
    for line, f_expected in zip(lines, expected):
        m = BIN_RE.match(line)
        if not m:
            raise SweepError(f"{where}: unparsed line {line!r}")
        f, amp, _ = (number(word, f"{where}: {line!r}") for word in m.groups())
        if abs(f / f_expected - 1) > 1e-9:
            raise SweepError(f"{where}: bin at {f:g} Hz, expected {f_expected:g} Hz")
        if amp < 0:
            raise SweepError(f"{where}: negative amplitude in {line!r}")
        amplitudes.append(amp)
    return amplitudes


# --------------------------------------------------------------------------
# response arithmetic


def sweep_compression_db(p: Params) -> float:
    """Gain change of the sweep's tone at the peak through the output cubic."""
    amp = 10 ** (p.gain_db / 20) * bench.SWEEP_AMP_V
    return 20 * math.log10(1 + 0.75 * p.a3_per_v2 * amp ** 2)


def sweep_span(f0: float, q: float) -> tuple[float, float]:
    """Ends of the log grid of SWEEP_POINTS points around f0."""
    step = math.asinh(1 / (2 * q)) / STEPS_TO_EDGE
    half = (SWEEP_POINTS - 1) / 2 * step
    return f0 * math.exp(-half), f0 * math.exp(half)


def _parabola(x: np.ndarray, y: np.ndarray) -> tuple[np.ndarray, float]:
    """Coefficients through three points, in x less the middle point's x."""
    return np.polyfit(x - x[1], y, 2), float(x[1])


def response(freqs: np.ndarray, gains: np.ndarray) -> tuple[float, float, float]:
    """Peak frequency, peak gain in dB and Q from the -3 dB points of a tone sweep.

    We interpolate 1/gain^2 on log f with parabolas through three points. For a
    second-order band-pass it goes as 1 + 4 Q^2 sinh^2(ln(f/F0)), so nine points give
    F0 to about 1e-5 and Q to about 3e-4 even with F0 3% and Q 15% away from the grid's
    centre, where a parabola in dB needs a much finer grid.
    """
    if len(freqs) < 3 or np.any(np.diff(freqs) <= 0) or np.any(~(gains > 0)):
        raise SweepError("the sweep needs three or more increasing tones of nonzero gain")
    x = np.log(freqs)
    inverse = 1 / gains ** 2

    k = int(np.argmax(gains))
    if k == 0 or k == len(gains) - 1:
        raise SweepError(f"the gain peaks at the sweep's edge ({freqs[k]:.6g} Hz)")
    p, x0 = _parabola(x[k - 1:k + 2], inverse[k - 1:k + 2])
    if not p[0] > 0:
        raise SweepError(f"no peak at {freqs[k]:.6g} Hz")
    vertex = -p[1] / (2 * p[0])
    least = float(np.polyval(p, vertex))
    if not least > 0:
        raise SweepError(f"no peak at {freqs[k]:.6g} Hz")
    f_peak = math.exp(x0 + vertex)
    level = 2 * least

    edges = []
    for side in (-1, 1):
        i = k
        while inverse[i + side] < level:
            i += side
            if not 0 < i < len(freqs) - 1:
                raise SweepError(f"the -3 dB point {'below' if side < 0 else 'above'} "
                                 f"{f_peak:.6g} Hz lies outside the sweep")
        lo, hi = sorted((i, i + side))
        outward = lo - 1 if side < 0 else hi + 1
        if not 0 <= outward < len(freqs):
            outward = hi + 1 if side < 0 else lo - 1
        three = sorted((lo, hi, outward))
        p, x0 = _parabola(x[three], inverse[three] - level)
        roots = [r.real + x0 for r in np.roots(p) if abs(r.imag) < 1e-12]
        roots = [r for r in roots if x[lo] - 1e-12 <= r <= x[hi] + 1e-12]
        if len(roots) != 1:
            raise SweepError(f"no single -3 dB point between {freqs[lo]:.6g} and {freqs[hi]:.6g} Hz")
        edges.append(math.exp(roots[0]))

    return f_peak, -10 * math.log10(least), f_peak / (edges[1] - edges[0])


# --------------------------------------------------------------------------
# runs


class Harness(bench.Model):
    """The bench's model build with the two-tone harness beside it.

    Every line a run prints must parse, so the sweep is run here too and not through
    the bench's own, which passes over lines it does not know.
    """

    def __init__(self, work: Path, params: Path):
        super().__init__(work, params)
        self.twotone_binary = self.work / "twotone.vvp"
        bench.run(["iverilog", "-g2012", "-s", "twotone", "-o", str(self.twotone_binary),
                   str(ROOT / "model" / "biquad.sv"), str(ROOT / "model" / "twotone.sv")],
                  self.work, self.work / "iverilog_twotone.log", 300)

    def sweep(self, code: int, fstart: float, fstop: float, points: int, tag: str):
        where = f"sweep {tag}"
        out = bench.run(["vvp", "-n", str(self.binary), f"+params={self.params}", f"+code={code}",
                         f"+fstart_hz={fstart:.9e}", f"+fstop_hz={fstop:.9e}", f"+points={points}",
                         f"+amp_v={bench.SWEEP_AMP_V}"],
                        self.work, self.work / f"sweep_{tag}.log", 1200)
        for line in out.splitlines():
            if line.strip() and line.strip() != "done" and not bench.TONE_RE.match(line.strip()):
                raise SweepError(f"{where}: unparsed line {line.strip()!r}")
        freqs, gains = bench.parse_sweep(out, where)
        if len(freqs) != points:
            raise SweepError(f"{where}: {len(freqs)} tones, expected {points}")
        return freqs, gains

    def twotone(self, code: int, level_v: float, tag: str) -> list[float]:
        out = bench.run(["vvp", "-n", str(self.twotone_binary), f"+params={self.params}",
                         f"+code={code}", f"+f1_hz={F1_HZ:.9e}", f"+f2_hz={F2_HZ:.9e}",
                         f"+amp_v={level_v / 2:.9e}"],
                        self.work, self.work / f"twotone_{tag}.log", 600)
        return parse_bins(out, f"two-tone {tag}")


def run_corner(folder: Path, corner: str, out: Path) -> dict:
    params_path = folder / "spec" / "model" / corner / "model.params"
    params = read_params(params_path)
    if params.corner != corner:
        raise SweepError(f"{params_path}: corner {params.corner}, expected {corner}")
    work = out / corner
    work.mkdir(parents=True, exist_ok=True)
    model = Harness(work, params_path)

    # IM3 against tone level
    code = bench.best_code(params.table)
    f0 = params.table[code]
    gain1 = bandpass_gain(F1_HZ, f0, params.q, params.gain_db)
    gain2 = bandpass_gain(F2_HZ, f0, params.q, params.gain_db)
    rows = []
    for level_mv in LEVELS_MV:
        bins = model.twotone(code, level_mv * 1e-3, f"{level_mv}mv")
        rows.append({
            "level_mv": level_mv,
            "tones_mv": (bins[0] * 1e3, bins[1] * 1e3),
            "im3_dbc": im3_dbc(*bins),
            "closed_dbc": closed_form_im3(params.a3_per_v2, gain1, gain2, level_mv * 1e-3),
        })
    limit_v = level_for_im3(params.a3_per_v2, gain1, gain2, IM3_LIMIT_DBC)
    limit_im3 = im3_dbc(*model.twotone(code, limit_v, "limit"))

    # response at every code
    codes = []
    for c in range(CODES):
        fstart, fstop = sweep_span(params.table[c], params.q)
        freqs, gains = model.sweep(c, fstart, fstop, SWEEP_POINTS, f"code{c}")
        try:
            f_peak, gain_db, q = response(freqs, gains)
        except SweepError as e:
            raise SweepError(f"{corner} code {c}: {e}") from None
        codes.append({"code": c, "table_mhz": params.table[c] / 1e6, "model_mhz": f_peak / 1e6,
                      "error_pct": 100 * (f_peak / params.table[c] - 1), "gain_db": gain_db, "q": q})

    return {"corner": corner, "params": params, "code": code, "rows": rows,
            "limit_mv": limit_v * 1e3, "limit_im3_dbc": limit_im3, "codes": codes}


# --------------------------------------------------------------------------
# table


def checks(result: dict) -> list[str]:
    """Disagreements of the model with the closed form, one sentence each."""
    corner, first = result["corner"], result["rows"][0]
    failed = []
    if abs(first["im3_dbc"] - first["closed_dbc"]) > CLOSED_FORM_TOLERANCE_DB:
        failed.append(f"{corner}: IM3 at {first['level_mv']} mV pp is {first['im3_dbc']:.2f} dBc, "
                      f"the closed form gives {first['closed_dbc']:.2f} dBc")
    if abs(result["limit_im3_dbc"] - IM3_LIMIT_DBC) > CLOSED_FORM_TOLERANCE_DB:
        failed.append(f"{corner}: IM3 at {result['limit_mv']:.1f} mV pp is "
                      f"{result['limit_im3_dbc']:.2f} dBc, not {IM3_LIMIT_DBC:g} dBc")
    return failed


def corner_section(result: dict) -> list[str]:
    p, code = result["params"], result["code"]
    lines = [
        f"## {result['corner']}",
        "",
        f"The parameter file gives Q {p.q:.3f}, a gain of {p.gain_db:.2f} dB and a3 = "
        f"{p.a3_per_v2:.4g} /V^2. The two-tone runs use code {code} (table F0 "
        f"{p.table[code] / 1e6:.2f} MHz), the code nearest 20 MHz. At the peak the cubic "
        f"compresses the sweep's tone by {-sweep_compression_db(p):.4f} dB.",
        "",
        "| Tone level (mV pp) | Output tones (mV peak) | IM3 (dBc) | Slope (dB/dB) | Closed form (dBc) |",
        "|---|---|---|---|---|",
    ]
    previous = None
    for row in result["rows"]:
        step = "" if previous is None else \
            f"{slope(previous['level_mv'], previous['im3_dbc'], row['level_mv'], row['im3_dbc']):.3f}"
        lines.append(f"| {row['level_mv']} | {row['tones_mv'][0]:.2f}, {row['tones_mv'][1]:.2f} | "
                     f"{row['im3_dbc']:.2f} | {step} | {row['closed_dbc']:.2f} |")
        previous = row
    lines += [
        "",
        f"The closed form reaches {IM3_LIMIT_DBC:g} dBc at {result['limit_mv']:.1f} mV pp a tone, "
        f"where the model run gives {result['limit_im3_dbc']:.2f} dBc.",
        "",
        "| Code | Table F0 (MHz) | Model F0 (MHz) | Error (%) | Peak gain (dB) | Q |",
        "|---|---|---|---|---|---|",
    ]
    for c in result["codes"]:
        lines.append(f"| {c['code']} | {c['table_mhz']:.4f} | {c['model_mhz']:.4f} | "
                     f"{c['error_pct']:+.4f} | {c['gain_db']:.3f} | {c['q']:.3f} |")
    return lines + [""]


def table(folder: Path, results: list[dict]) -> str:
    first = results[0]["rows"]
    lines = [
        f"<!-- written by runs/model_sweep.py from {folder} -->",
        "# Model sweep",
        "",
        "These are model figures: the real-number model under Icarus, run on the "
        f"model.params of each corner in {folder}, which the model bench writes from the "
        "filter's runs with the core extracted.",
        "",
        f"Two tones at {F1_HZ / 1e6:g} and {F2_HZ / 1e6:g} MHz drive the filter at levels "
        f"from {first[0]['level_mv']} to {first[-1]['level_mv']} mV peak-to-peak "
        "differential a tone. IM3 is the worse of the products at 2 f1 - f2 and 2 f2 - f1 "
        "over the weaker output tone, and the slope is taken between a level and the one "
        "above it. The closed form is (3/4) a3 A1^2 A2 with A1 and A2 the tones at the "
        "band-pass node from the parameter file's F0, Q and gain. The model must agree "
        f"with it within {CLOSED_FORM_TOLERANCE_DB:g} dB at the smallest level and at the "
        f"level where it reaches the specification's limit of {IM3_LIMIT_DBC:g} dBc.",
        "",
        f"At every code a 10 mV tone is swept over {SWEEP_POINTS} points on a log grid "
        "centred on the table's F0. F0 and the peak gain come from the peak of 1/gain^2 "
        "interpolated on log f, and Q is F0 over the distance between the -3 dB points. "
        "The sweep's window holds whole periods only to the nearest step of 0.1 ns, which "
        "leaves a scatter of about 0.001% in F0.",
        "",
    ]
    for result in results:
        lines += corner_section(result)
    return "\n".join(lines)


# --------------------------------------------------------------------------


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog=PROG, description=__doc__)
    ap.add_argument("folder", type=Path, nargs="?", default=Path("build/signoff/biquad"),
                    help="sign-off folder holding spec/model/CORNER/model.params")
    ap.add_argument("--corners", default=",".join(CORNERS),
                    help="comma-separated corners (default: all five)")
    ap.add_argument("--out", type=Path, default=Path("build/model-sweep"))
    a = ap.parse_args(argv)

    corners = [c for c in a.corners.split(",") if c]
    unknown = [c for c in corners if c not in CORNERS]
    if not corners or unknown:
        print(f"{PROG}: error: corners must be among {', '.join(CORNERS)}", file=sys.stderr)
        return 2
    missing = [str(a.folder / "spec" / "model" / c / "model.params") for c in corners
               if not (a.folder / "spec" / "model" / c / "model.params").is_file()]
    if missing:
        print(f"{PROG}: error: missing {', '.join(missing)}", file=sys.stderr)
        return 1
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"{PROG}: error: {tool} is not installed", file=sys.stderr)
            return 1

    results, failed = [], []
    start = time.monotonic()
    try:
        for corner in corners:
            began = time.monotonic()
            results.append(run_corner(a.folder, corner, a.out))
            failed += checks(results[-1])
            print(f"{PROG}: {corner} took {time.monotonic() - began:.0f} s", file=sys.stderr)
    except (SweepError, bench.BenchError) as e:
        print(f"{PROG}: error: {e}", file=sys.stderr)
        return 1

    path = a.out / "table.md"
    path.write_text(table(a.folder, results))
    print(path.read_text())
    print(f"{PROG}: {len(corners)} corners took {time.monotonic() - start:.0f} s", file=sys.stderr)
    for message in failed:
        print(f"{PROG}: error: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
