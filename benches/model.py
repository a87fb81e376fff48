#!/usr/bin/env python3
"""Model bench: block figures of the filter at one corner, the model's parameter file from them, and the model against the filter."""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata  # noqa: E402

PROG = "model.py"
ROOT = Path(__file__).resolve().parent.parent
CODES = 16
TARGET_HZ = 20e6

# block runs
BLOCK_HZ = 20e6
OFFSETS = 13
RESIDUAL_MAX = 0.02

# tone sweep of the model: a coarse log grid, then nine points around its peak with two
# steps from the peak to either -3 dB point
COARSE = (0.55, 1.8, 21)
STEPS_TO_EDGE = 2
RESPONSE_POINTS = 9
SWEEP_AMP_V = 0.01

# two tones of the im3 bench, 100 mV pp each
F1_HZ = 19e6
F2_HZ = 21e6
IM3_LEVEL_V = 0.1

FIGURE_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
TONE_RE = re.compile(r"^tone\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
BIN_RE = re.compile(r"^bin\s+(\S+)\s+(\S+)\s+(\S+)$")


class BenchError(Exception):
    """A run failed or a figure could not be found; the message says which."""


# --------------------------------------------------------------------------
# figures from logs


def figures(text: str) -> dict[str, float]:
    """Every 'name = number' line of an ngspice log; a repeated name keeps its last value."""
    out = {}
    for line in text.splitlines():
        m = FIGURE_RE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def need(found: dict[str, float], name: str, where: str) -> float:
    if name not in found:
        raise BenchError(f"{where}: no '{name} = ...' line")
    value = found[name]
    if not math.isfinite(value):
        raise BenchError(f"{where}: {name} is {value}")
    return value


def code_table(found: dict[str, float], where: str) -> list[float]:
    """F0 of every code in Hz; a code whose peak was not found fails the bench."""
    table = []
    for code in range(CODES):
        f0 = need(found, f"f0_code{code}", where)
        if not f0 > 0:
            raise BenchError(f"{where}: no band-pass peak at code {code}")
        table.append(f0)
    return table


# --------------------------------------------------------------------------
# codes


def best_code(table: list[float], target: float = TARGET_HZ) -> int:
    """The code whose F0 lies nearest the target; the lower code on a tie, as the trim search."""
    return min(range(len(table)), key=lambda c: (abs(table[c] - target), c))


def is_palindrome(code: int, bits: int = 4) -> bool:
    pattern = format(code, f"0{bits}b")
    return pattern == pattern[::-1]


def distant_code(best: int, codes: int = CODES) -> int:
    """The code farthest from best whose bit pattern differs from its own reversal.

    A model that reads the trim pins in the wrong order, or one pin stuck, then
    lands on another F0 at this code even where it happens to match at best.
    """
    bits = (codes - 1).bit_length()
    candidates = [c for c in range(codes) if c != best and not is_palindrome(c, bits)]
    if not candidates:
        raise BenchError("no code with an asymmetric bit pattern")
    return max(candidates, key=lambda c: (abs(c - best), -c))


def error_pct(model: float, filt: float) -> float:
    """100 |model - filter| / filter, so a model too low fails like one too high."""
    if not filt > 0 or not model > 0:
        raise BenchError(f"a figure is not positive (model {model}, filter {filt})")
    return 100.0 * abs(model - filt) / filt


def compare(filter_best: float, model_best: float, filter_far: float, model_far: float):
    """Errors at the best and the distant code, and the worse of the two."""
    err_best = error_pct(model_best, filter_best)
    err_far = error_pct(model_far, filter_far)
    return err_best, err_far, max(err_best, err_far)


def gain_error_db(model_db: float, filter_db: float) -> float:
    """|model - filter| in dB."""
    if not (math.isfinite(model_db) and math.isfinite(filter_db)):
        raise BenchError(f"gain not finite (model {model_db}, filter {filter_db})")
    return abs(model_db - filter_db)


# --------------------------------------------------------------------------
# parameter file


SCALAR_KEYS = (
    "gm1_s", "gm1_phase_deg", "gm1_a3_per_v2",
    "gm2_s", "gm2_phase_deg", "gm2_a3_per_v2",
    "gm5_s", "gm5_a3_per_v2", "coupling",
    "damping_a3_per_v2", "lp_loss_a3_per_v2", "ca_a3_per_v2", "cb_a3_per_v2",
    "buffer_gain", "buffer_a3_per_v2",
    "offset_v", "vocm_v",
)


@dataclass
class Params:
    """Block figures of one corner, as the model reads them; node lists are indexed by code."""

    corner: str
    gm1_s: float
    gm1_phase_deg: float
    gm1_a3_per_v2: float
    gm2_s: float
    gm2_phase_deg: float
    gm2_a3_per_v2: float
    gm5_s: float
    gm5_a3_per_v2: float
    coupling: float
    damping_a3_per_v2: float
    lp_loss_a3_per_v2: float
    ca_a3_per_v2: float
    cb_a3_per_v2: float
    buffer_gain: float
    buffer_a3_per_v2: float
    offset_v: float
    vocm_v: float
    ca_f: list[float] = field(default_factory=list)
    cb_f: list[float] = field(default_factory=list)
    gbp_s: list[float] = field(default_factory=list)
    glp_s: list[float] = field(default_factory=list)

    def scaled(self, **factors: float) -> Params:
        """A copy with some figures multiplied, for a model made wrong on purpose."""
        values = {k: getattr(self, k) for k in self.__dataclass_fields__}
        for name, factor in factors.items():
            value = values[name]
            values[name] = [x * factor for x in value] if isinstance(value, list) else value * factor
        return Params(**values)


def write_params(path: Path, p: Params, source: str) -> None:
    lines = [
        f"# savanna-biquad model parameters, corner {p.corner}, written by benches/model.py",
        f"# from block runs at 20 MHz in place in the filter, {source}",
        f"corner {p.corner}",
    ]
    lines += [f"{key} {getattr(p, key):.9g}" for key in SCALAR_KEYS]
    lines.append("# code, Ca and Cb (F, differential), damping on the band-pass node and loss on the low-pass node (S)")
    lines += [f"node {c} {p.ca_f[c]:.9e} {p.cb_f[c]:.9e} {p.gbp_s[c]:.9e} {p.glp_s[c]:.9e}"
              for c in range(CODES)]
    path.write_text("\n".join(lines) + "\n")


def _number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: {text!r} is not finite")
    return value


def read_params(path: Path) -> Params:
    """Every key once, every code once, and nothing else; a line that does not parse fails."""
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    values: dict[str, str] = {}
    nodes: dict[int, list[float]] = {}
    for line_no, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{line_no}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key = words[0]
        if key == "node" and len(words) == 6 and re.fullmatch(r"\d+", words[1]):
            code = int(words[1])
            if code >= CODES or code in nodes:
                raise BenchError(f"{where}: code {code} is out of range or given twice")
            nodes[code] = [_number(w, where) for w in words[2:]]
        elif key in ("corner",) + SCALAR_KEYS and len(words) == 2 and key not in values:
            values[key] = words[1]
        else:
            raise BenchError(f"{where}: unparsed line {line.strip()!r}")
    missing = [k for k in ("corner",) + SCALAR_KEYS if k not in values] + \
              [f"node {c}" for c in range(CODES) if c not in nodes]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    p = Params(values["corner"], *(_number(values[k], f"{path}: {k}") for k in SCALAR_KEYS),
               ca_f=[nodes[c][0] for c in range(CODES)], cb_f=[nodes[c][1] for c in range(CODES)],
               gbp_s=[nodes[c][2] for c in range(CODES)], glp_s=[nodes[c][3] for c in range(CODES)])
    if not (p.gm1_s > 0 and p.gm2_s > 0 and p.gm5_s > 0 and p.coupling > 0 and p.buffer_gain > 0):
        raise BenchError(f"{path}: a transconductance or gain is not positive")
    if not all(x > 0 for x in p.ca_f + p.cb_f + p.gbp_s) or not all(x >= 0 for x in p.glp_s):
        raise BenchError(f"{path}: a node capacitance or loss is not positive")
    return p


# --------------------------------------------------------------------------
# the architecture's equations, as the model computes them


def loop_conductance(p: Params, code: int) -> float:
    """The conductance on the band-pass node that stands for the loop's excess phase.

    The phase at BLOCK_HZ is scaled to the code's F0 as a delay; a lag gives a negative
    conductance, so Q rises as Q / (1 - Q phi).
    """
    w0 = math.sqrt(p.gm1_s * p.gm2_s / (p.ca_f[code] * p.cb_f[code]))
    theta = math.radians(p.gm1_phase_deg + p.gm2_phase_deg) * w0 / (2 * math.pi * BLOCK_HZ)
    return p.gm1_s * p.gm2_s * math.sin(theta) / (w0 * p.cb_f[code])


def transfer(p: Params, code: int, f: float) -> complex:
    """Small-signal response from the input to the output."""
    s = 2j * math.pi * f
    gd = p.gbp_s[code] + loop_conductance(p, code)
    den = (s * p.ca_f[code] + gd) * (s * p.cb_f[code] + p.glp_s[code]) + p.gm1_s * p.gm2_s
    return p.buffer_gain * p.coupling * p.gm5_s * (s * p.cb_f[code] + p.glp_s[code]) / den


def closed_form(p: Params, code: int) -> tuple[float, float, float]:
    """F0 (Hz), Q and the gain at F0 (dB) of one code."""
    ca, cb, glp = p.ca_f[code], p.cb_f[code], p.glp_s[code]
    gd = p.gbp_s[code] + loop_conductance(p, code)
    w0 = math.sqrt((p.gm1_s * p.gm2_s + gd * glp) / (ca * cb))
    q = w0 * ca * cb / (ca * glp + cb * gd)
    return w0 / (2 * math.pi), q, 20 * math.log10(abs(transfer(p, code, w0 / (2 * math.pi))))


# --------------------------------------------------------------------------
# block figures from the runs


def admittances(work: Path, code: int) -> np.ndarray:
    """Y of the two nodes at BLOCK_HZ: the inverse of the impedances from the two injections."""
    z = np.zeros((2, 2), complex)
    for col, node in enumerate(("bp", "lp")):
        d = read_wrdata(work / f"inject_{node}{code}.dat", "frequency", min_rows=1)
        if abs(d.scale[0] / BLOCK_HZ - 1) > 1e-9:
            raise BenchError(f"inject_{node}{code}.dat: run at {d.scale[0]:g} Hz, not {BLOCK_HZ:g} Hz")
        z[0, col] = d.complex("vbp")[0]
        z[1, col] = d.complex("vlp")[0]
    det = z[0, 0] * z[1, 1] - z[0, 1] * z[1, 0]
    if not abs(det) > 0:
        raise BenchError(f"code {code}: the node impedances are singular")
    return np.linalg.inv(z)


def node_figures(y: np.ndarray) -> tuple[float, float, float, float]:
    """Ca and Cb (F) and the conductance on each node (S)."""
    w = 2 * math.pi * BLOCK_HZ
    return y[0, 0].imag / w, y[1, 1].imag / w, y[0, 0].real, y[1, 1].real


def loop_figures(y: np.ndarray) -> tuple[float, float, float, float]:
    """Gm1 and Gm2 (S) with their phases (deg) against an ideal transconductor.

    Gm1 drives the low-pass node from the band-pass node, so Y21 = -Gm1; Gm2 feeds the
    band-pass node from the low-pass node inverted, so Y12 = +Gm2. A lag is negative.
    """
    gm1, gm2 = -y[1, 0], y[0, 1]
    return abs(gm1), math.degrees(np.angle(gm1)), abs(gm2), math.degrees(np.angle(gm2))


def input_figures(work: Path, y: np.ndarray) -> tuple[float, float, float]:
    """Gm5 (S, from its gates), the input coupling ratio and the buffer's gain.

    Gm5's current is what the node admittances need for the node voltages of the driven
    run; the same admittances must leave the low-pass node with no current of its own.
    """
    d = read_wrdata(work / "input.dat", "frequency", min_rows=1)
    vin, vg, vbp, vlp, vout = (d.complex(n)[0] for n in ("vin", "vg", "vbp", "vlp", "vout"))
    current = y[0, 0] * vbp + y[0, 1] * vlp
    residual = abs(y[1, 0] * vbp + y[1, 1] * vlp) / abs(current)
    if not residual < RESIDUAL_MAX:
        raise BenchError(f"input.dat: the admittances leave {100 * residual:.2f}% of Gm5's current "
                         f"on the low-pass node, more than {100 * RESIDUAL_MAX:g}%")
    if not (abs(vin) > 0 and abs(vg) > 0 and abs(vbp) > 0):
        raise BenchError("input.dat: the driven run passes no signal")
    return abs(current / vg), abs(vg / vin), abs(vout / vbp)


def cubic_from_slope(v: np.ndarray, slope: np.ndarray, where: str) -> float:
    """a3 (1/V^2) of y = y1 (v + a3 v^3 + ...) from its slope at offsets v.

    The slope goes as y1 (1 + 3 a3 v^2 + ...); a fourth-order polynomial keeps the
    fifth-order part out of a3.
    """
    if len(v) < 7:
        raise BenchError(f"{where}: {len(v)} offsets, need 7")
    coef = np.polynomial.polynomial.polyfit(v, slope, 4)
    if not coef[0] > 0:
        raise BenchError(f"{where}: slope {coef[0]:g} at no offset is not positive")
    return float(coef[2] / (3 * coef[0]))


def offset_runs(work: Path, name: str, vectors: tuple[str, ...]) -> tuple[np.ndarray, dict]:
    """Offsets and the complex vectors of one offset sweep of cubic.sp."""
    offsets = np.arange(OFFSETS) * 0.025 - 0.15
    values = {n: [] for n in vectors}
    for k in range(OFFSETS):
        d = read_wrdata(work / f"offset_{name}{k}.dat", "frequency", min_rows=1)
        if abs(d.scale[0] / BLOCK_HZ - 1) > 1e-9:
            raise BenchError(f"offset_{name}{k}.dat: run at {d.scale[0]:g} Hz, not {BLOCK_HZ:g} Hz")
        for n in vectors:
            values[n].append(d.complex(n)[0])
    return offsets, {n: np.array(v) for n, v in values.items()}


def cubic_figures(work: Path) -> dict[str, float]:
    """a3 of every cell and node from its small-signal figures at 20 MHz against an offset.

    The node capacitances' a3 belongs to the charge, q = C (v + a3 v^3). Each source
    injects what the cells leave, so Gm1 and Gm5, which drive their nodes, read with the
    opposite sign, and every transconductor is taken by its magnitude.
    """
    w = 2 * math.pi * BLOCK_HZ
    bp_v, bp = offset_runs(work, "bp", ("ybp", "ylp", "vout"))
    lp_v, lp = offset_runs(work, "lp", ("ybp", "ylp"))
    gate_v, gate = offset_runs(work, "gate", ("ybp",))
    return {
        "damping_a3_per_v2": cubic_from_slope(bp_v, bp["ybp"].real, "offset_bp, damping"),
        "ca_a3_per_v2": cubic_from_slope(bp_v, bp["ybp"].imag / w, "offset_bp, Ca"),
        "gm1_a3_per_v2": cubic_from_slope(bp_v, np.abs(bp["ylp"]), "offset_bp, Gm1"),
        "buffer_a3_per_v2": cubic_from_slope(bp_v, np.abs(bp["vout"]), "offset_bp, buffer"),
        "gm2_a3_per_v2": cubic_from_slope(lp_v, np.abs(lp["ybp"]), "offset_lp, Gm2"),
        "lp_loss_a3_per_v2": cubic_from_slope(lp_v, lp["ylp"].real, "offset_lp, loss"),
        "cb_a3_per_v2": cubic_from_slope(lp_v, lp["ylp"].imag / w, "offset_lp, Cb"),
        "gm5_a3_per_v2": cubic_from_slope(gate_v, np.abs(gate["ybp"]), "offset_gate, Gm5"),
    }


# --------------------------------------------------------------------------
# the model's figures from its own output


def parse_sweep(text: str, where: str) -> tuple[np.ndarray, np.ndarray]:
    freqs, gains = [], []
    done = False
    for line in text.splitlines():
        if line.strip() == "done":
            done = True
            continue
        m = TONE_RE.match(line.strip())
        if not m:
            continue
        try:
            f, g = float(m.group(1)), float(m.group(2))
        except ValueError:
            raise BenchError(f"{where}: not a tone line: {line.strip()!r}") from None
        if not (math.isfinite(f) and math.isfinite(g) and f > 0 and g >= 0):
            raise BenchError(f"{where}: bad tone line: {line.strip()!r}")
        freqs.append(f)
        gains.append(g)
    if not done:
        raise BenchError(f"{where}: the sweep did not finish")
    if len(freqs) < 3:
        raise BenchError(f"{where}: {len(freqs)} tones, need at least 3")
    f = np.array(freqs)
    if np.any(np.diff(f) <= 0):
        raise BenchError(f"{where}: tone frequencies are not increasing")
    return f, np.array(gains)


def sweep_peak(freqs: np.ndarray, gains: np.ndarray) -> float:
    """Frequency of the gain's peak: a parabola in dB through the top three tones, on log f."""
    k = int(np.argmax(gains))
    if k == 0 or k == len(gains) - 1:
        raise BenchError(f"the gain peaks at the sweep's edge ({freqs[k]:.6g} Hz)")
    if not gains[k] > 0:
        raise BenchError("the model passes no signal")
    x = np.log(freqs[k - 1:k + 2])
    y = 20 * np.log10(np.maximum(gains[k - 1:k + 2], 1e-30))
    a, b, _ = np.polyfit(x, y, 2)
    if not a < 0:
        raise BenchError(f"no peak at {freqs[k]:.6g} Hz")
    return float(math.exp(-b / (2 * a)))


def sweep_span(f0: float, q: float, points: int = RESPONSE_POINTS) -> tuple[float, float]:
    """Ends of a log grid of `points` around f0 with STEPS_TO_EDGE steps to each -3 dB point."""
    step = math.asinh(1 / (2 * q)) / STEPS_TO_EDGE
    half = (points - 1) / 2 * step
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
        raise BenchError("the sweep needs three or more increasing tones of nonzero gain")
    x = np.log(freqs)
    inverse = 1 / gains ** 2

    k = int(np.argmax(gains))
    if k == 0 or k == len(gains) - 1:
        raise BenchError(f"the gain peaks at the sweep's edge ({freqs[k]:.6g} Hz)")
    p, x0 = _parabola(x[k - 1:k + 2], inverse[k - 1:k + 2])
    if not p[0] > 0:
        raise BenchError(f"no peak at {freqs[k]:.6g} Hz")
    vertex = -p[1] / (2 * p[0])
    least = float(np.polyval(p, vertex))
    if not least > 0:
        raise BenchError(f"no peak at {freqs[k]:.6g} Hz")
    f_peak = math.exp(x0 + vertex)
    level = 2 * least

    edges = []
    for side in (-1, 1):
        i = k
        while inverse[i + side] < level:
            i += side
            if not 0 < i < len(freqs) - 1:
                raise BenchError(f"the -3 dB point {'below' if side < 0 else 'above'} "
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
            raise BenchError(f"no single -3 dB point between {freqs[lo]:.6g} and {freqs[hi]:.6g} Hz")
        edges.append(math.exp(roots[0]))

    return f_peak, -10 * math.log10(least), f_peak / (edges[1] - edges[0])


def parse_bins(text: str, where: str) -> list[float]:
    """Output amplitudes at f1, f2, 2 f1 - f2 and 2 f2 - f1 from a two-tone run."""
    expected = (F1_HZ, F2_HZ, 2 * F1_HZ - F2_HZ, 2 * F2_HZ - F1_HZ)
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "done":
        raise BenchError(f"{where}: the two-tone run did not finish")
    if len(lines) != len(expected) + 1:
        raise BenchError(f"{where}: {len(lines) - 1} lines before 'done', expected {len(expected)} bins")
    amplitudes = []
    for line, f_expected in zip(lines, expected):
        m = BIN_RE.match(line)
        if not m:
            raise BenchError(f"{where}: unparsed line {line!r}")
        f, amp, _ = (_number(word, f"{where}: {line!r}") for word in m.groups())
        if abs(f / f_expected - 1) > 1e-9:
            raise BenchError(f"{where}: bin at {f:g} Hz, expected {f_expected:g} Hz")
        if amp < 0:
            raise BenchError(f"{where}: negative amplitude in {line!r}")
        amplitudes.append(amp)
    return amplitudes




def im3_dbc(tone1: float, tone2: float, low: float, high: float) -> float:
    """The worse product over the weaker tone, all output amplitudes."""
    if not (tone1 > 0 and tone2 > 0 and low > 0 and high > 0):
        raise BenchError(f"a bin is empty (tones {tone1:g}, {tone2:g}, products {low:g}, {high:g})")
    return 20 * math.log10(max(low, high) / min(tone1, tone2))


def run(cmd: list[str], cwd: Path, log: Path, timeout: int) -> str:
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError(f"{cmd[0]}: not found") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(cmd)}: timed out after {timeout} s") from None
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError(f"{' '.join(cmd)}: exit {p.returncode}, see {log}")
    return p.stdout


class Model:
    """The model compiled with its sweep and two-tone harnesses, run on one parameter file."""

    def __init__(self, work: Path, params: Path):
        self.work = work.resolve()
        self.params = params.resolve()
        self.binary = self.work / "sweep.vvp"
        self.twotone_binary = self.work / "twotone.vvp"
        for top, binary in (("sweep", self.binary), ("twotone", self.twotone_binary)):
            run(["iverilog", "-g2012", "-s", top, "-o", str(binary),
                 str(ROOT / "model" / "biquad.sv"), str(ROOT / "model" / f"{top}.sv")],
                self.work, self.work / f"iverilog_{top}.log", 300)

    def sweep(self, code: int, fstart: float, fstop: float, points: int, tag: str):
        out = run(["vvp", "-n", str(self.binary), f"+params={self.params}", f"+code={code}",
                   f"+fstart_hz={fstart:.9e}", f"+fstop_hz={fstop:.9e}", f"+points={points}",
                   f"+amp_v={SWEEP_AMP_V}"],
                  self.work, self.work / f"sweep_{tag}.log", 1200)
        return parse_sweep(out, f"sweep {tag}")

    def measure(self, code: int, near: float, q: float) -> tuple[float, float, float]:
        """F0 (Hz), gain at F0 (dB) and Q of the model's own response at one code.

        A coarse sweep around `near` finds the peak, and nine tones spaced for Q `q`
        around it give the figures.
        """
        lo, hi, n = COARSE
        f, g = self.sweep(code, near * lo, near * hi, n, f"code{code}_coarse")
        rough = sweep_peak(f, g)
        fstart, fstop = sweep_span(rough, q)
        f, g = self.sweep(code, fstart, fstop, RESPONSE_POINTS, f"code{code}_fine")
        return response(f, g)

    def twotone(self, code: int, level_v: float, tag: str) -> list[float]:
        """Output amplitudes at f1, f2, 2 f1 - f2 and 2 f2 - f1 for two tones of level_v pp each."""
        out = run(["vvp", "-n", str(self.twotone_binary), f"+params={self.params}",
                   f"+code={code}", f"+f1_hz={F1_HZ:.9e}", f"+f2_hz={F2_HZ:.9e}",
                   f"+amp_v={level_v / 2:.9e}"],
                  self.work, self.work / f"twotone_{tag}.log", 600)
        return parse_bins(out, f"two-tone {tag}")


def trim_response(work: Path, out: Path) -> None:
    """Every code's response in one table for the datasheet."""
    columns, freq = [], None
    for code in range(CODES):
        d = read_wrdata(work / f"code{code}.dat", "frequency")
        if freq is None:
            freq = d.scale
        elif len(d.scale) != len(freq) or np.any(d.scale != freq):
            raise BenchError(f"code{code}.dat: other frequencies than code0.dat")
        columns.append(d.real("hm"))
    head = "freq_hz," + ",".join(f"code{c}" for c in range(CODES))
    rows = [",".join(f"{v:.6e}" for v in (f, *(col[k] for col in columns)))
            for k, f in enumerate(freq)]
    out.write_text(head + "\n" + "\n".join(rows) + "\n")


# --------------------------------------------------------------------------
# ngspice


def deck(template: Path, work: Path, header: Path, netlist: Path,
         values: dict[str, str] | None = None) -> Path:
    text = template.read_text()
    text = (text.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist))
            .replace("@TOP@", str(work / "biquad_top.spice")).replace("@ROOT@", str(ROOT)))
    for name, value in (values or {}).items():
        text = text.replace(f"@{name}@", value)
    if "@" in "".join(ln for ln in text.splitlines() if not ln.startswith("*")):
        raise BenchError(f"{template}: a placeholder is left")
    path = work / template.name
    path.write_text(text)
    return path


PROBE_NETS = ("bpp", "bpn", "lpp", "lpn", "gp", "gn")


def _subckt(lines: list[str], name: str) -> tuple[int, int]:
    starts = [i for i, ln in enumerate(lines) if re.match(rf"^\.subckt\s+{name}\s", ln, re.I)]
    ends = [i for i, ln in enumerate(lines) if re.match(rf"^\.ends\s+{name}\s*$", ln, re.I)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BenchError(f"spice/biquad.spice: expected one .subckt {name} ... .ends {name}")
    return starts[0], ends[0]


def probe_top(text: str) -> str:
    """spice/biquad.spice without its include of the core, with biquad_probe added.

    biquad_probe is biquad with the node and gate nets brought out as ports, built from
    the same lines, so the block runs hold the filter as it is and reach its inner nets.
    """
    top = text.splitlines()
    kept = [ln for ln in top if not re.match(r"^\.include\s+biquad_core\.spice\s*$", ln)]
    if len(kept) != len(top) - 1:
        raise BenchError("spice/biquad.spice: expected exactly one include of biquad_core.spice")

    start, end = _subckt(kept, "biquad_open")
    ports = kept[start].split()[2:]
    if any(n in ports for n in PROBE_NETS):
        raise BenchError("spice/biquad.spice: a probe net is already a port of biquad_open")
    probe = [" ".join([".subckt biquad_open_probe"] + ports + list(PROBE_NETS))]
    probe += kept[start + 1:end] + [".ends biquad_open_probe", ""]

    start, end = _subckt(kept, "biquad")
    body = [ln for ln in kept[start + 1:end] if ln.strip() and not ln.lstrip().startswith("*")]
    if len(body) != 1 or body[0].split()[-1] != "biquad_open":
        raise BenchError("spice/biquad.spice: biquad must be one instance of biquad_open")
    probe.append(" ".join([".subckt biquad_probe"] + kept[start].split()[2:] + list(PROBE_NETS)))
    probe.append(" ".join(body[0].split()[:-1] + list(PROBE_NETS) + ["biquad_open_probe"]))
    probe.append(".ends biquad_probe")
    return "\n".join(kept + [""] + probe) + "\n"


def prepare(work: Path) -> None:
    # The core comes extracted from the netlist that signoff supplies, so the top
    # level's own include of the core's schematic is dropped.
    (work / "biquad_top.spice").write_text(probe_top((ROOT / "spice" / "biquad.spice").read_text()))

    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    for name in osdi:
        if not (pdk / name).is_file():
            raise BenchError(f"{pdk / name}: missing")
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {pdk / name}" for name in osdi]
    (work / ".spiceinit").write_text("\n".join(init) + "\n")


def ngspice(path: Path, work: Path) -> dict[str, float]:
    log = work / (path.stem + ".log")
    run(["ngspice", "-b", "-o", str(log), str(path)], work, work / (path.stem + ".out"), 3600)
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        if re.match(r"^\s*Error\b", line):
            raise BenchError(f"{log}: {line.strip()}")
    return figures(text)


# --------------------------------------------------------------------------


def block_params(work: Path, header: Path, netlist: Path, corner: str, code: int,
                 offset_v: float, vocm_v: float) -> Params:
    """The model's parameters from the block runs in place, the cubic terms at `code`."""
    here = ROOT / "benches" / "model"
    found = ngspice(deck(here / "blocks.sp", work, header, netlist), work)
    op = {net: need(found, f"op_{net}", "blocks.log") for net in PROBE_NETS}

    nodes = [node_figures(admittances(work, c)) for c in range(CODES)]
    y7 = admittances(work, 7)
    gm1, gm1_deg, gm2, gm2_deg = loop_figures(y7)
    gm5, coupling, buffer_gain = input_figures(work, y7)

    values = {f"OP_{net.upper()}": f"{v:.10g}" for net, v in op.items()}
    ngspice(deck(here / "cubic.sp", work, header, netlist, {**values, "CODE": str(code)}), work)
    cubic = cubic_figures(work)

    return Params(
        corner=corner,
        gm1_s=gm1, gm1_phase_deg=gm1_deg, gm1_a3_per_v2=cubic["gm1_a3_per_v2"],
        gm2_s=gm2, gm2_phase_deg=gm2_deg, gm2_a3_per_v2=cubic["gm2_a3_per_v2"],
        gm5_s=gm5, gm5_a3_per_v2=cubic["gm5_a3_per_v2"], coupling=coupling,
        damping_a3_per_v2=cubic["damping_a3_per_v2"],
        lp_loss_a3_per_v2=cubic["lp_loss_a3_per_v2"],
        ca_a3_per_v2=cubic["ca_a3_per_v2"], cb_a3_per_v2=cubic["cb_a3_per_v2"],
        buffer_gain=buffer_gain, buffer_a3_per_v2=cubic["buffer_a3_per_v2"],
        offset_v=offset_v, vocm_v=vocm_v,
        ca_f=[n[0] for n in nodes], cb_f=[n[1] for n in nodes],
        gbp_s=[n[2] for n in nodes], glp_s=[n[3] for n in nodes])


def model_figures(work: Path, params: Path, p: Params, best: int, far: int) -> dict:
    """The model's F0, gain and Q at both codes, and its IM3 at the best one.

    Each search starts from the code's F0 by the model's own equations.
    """
    model = Model(work, params)
    out = {}
    for name, code in (("best", best), ("far", far)):
        f0, q, _ = closed_form(p, code)
        out[name] = model.measure(code, f0, q)
    out["im3_dbc"] = im3_dbc(*model.twotone(best, IM3_LEVEL_V, "im3"))
    return out


def netlist_source(netlist: Path) -> str:
    """Which form of the core the netlist holds: its schematic instantiates the cells."""
    text = netlist.read_text(errors="replace").splitlines()
    start = [i for i, ln in enumerate(text) if re.match(r"^\.subckt\s+biquad_core\s", ln, re.I)]
    if len(start) != 1:
        raise BenchError(f"{netlist}: expected one .subckt biquad_core")
    body = []
    for ln in text[start[0] + 1:]:
        if re.match(r"^\.ends\b", ln, re.I):
            break
        body.append(ln.split())
    if any(words and words[0].lower().startswith("x") and words[-1] == "gm_large" for words in body):
        return "the core as its schematic"
    return "the core extracted"


def characterise(work: Path, header: Path, netlist: Path, corner: str) -> dict[str, float]:
    prepare(work)
    here = ROOT / "benches" / "model"

    # the filter itself
    found = ngspice(deck(here / "codes.sp", work, header, netlist), work)
    table = code_table(found, "codes.log")
    best = best_code(table)
    far = distant_code(best)
    trim_response(work, work / "trim_response.csv")

    found = ngspice(deck(here / "runs.sp", work, header, netlist, {"CODE": str(best)}), work)
    filter_q = need(found, "q", "runs.log")
    filter_gain_db = need(found, "gain_db", "runs.log")
    offset_v = need(found, "offset_v", "runs.log")
    vocm_v = need(found, "vocm_v", "runs.log")

    # the model from its blocks
    p = block_params(work, header, netlist, corner, best, offset_v, vocm_v)
    params = work / "model.params"
    write_params(params, p, f"{netlist_source(netlist)}, the cubic terms at code {best}")
    fig = model_figures(work, params, p, best, far)
    model_best, model_gain_db, model_q = fig["best"]
    model_far = fig["far"][0]
    err_best, err_far, worst = compare(table[best], model_best, table[far], model_far)

    result = {
        "code": best,
        "code_far": far,
        "filter_f0_mhz": table[best] / 1e6,
        "model_f0_mhz": model_best / 1e6,
        "filter_f0_far_mhz": table[far] / 1e6,
        "model_f0_far_mhz": model_far / 1e6,
        "error_best_pct": err_best,
        "error_far_pct": err_far,
        "f0_error_pct": worst,
        "q": filter_q,
        "model_q": model_q,
        "q_error_pct": error_pct(model_q, filter_q),
        "gain_db": filter_gain_db,
        "model_gain_db": model_gain_db,
        "gain_error_db": gain_error_db(model_gain_db, filter_gain_db),
        "model_im3_dbc": fig["im3_dbc"],
        "offset_mv": offset_v * 1e3,
        "vocm_v": vocm_v,
        "gm1_us": p.gm1_s * 1e6,
        "gm2_us": p.gm2_s * 1e6,
        "loop_phase_deg": p.gm1_phase_deg + p.gm2_phase_deg,
        "gm5_us": p.gm5_s * 1e6,
        "coupling": p.coupling,
        "buffer_gain": p.buffer_gain,
        "ca_pf": p.ca_f[best] * 1e12,
        "cb_pf": p.cb_f[best] * 1e12,
        "damping_us": p.gbp_s[best] * 1e6,
        "loss_lp_us": p.glp_s[best] * 1e6,
    }
    for key in SCALAR_KEYS:
        if key.endswith("a3_per_v2"):
            result[key] = getattr(p, key)
    for code in range(CODES):
        result[f"f0_code{code}_mhz"] = table[code] / 1e6
    return result


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog=PROG, description=__doc__)
    ap.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    a = ap.parse_args(argv)
    for name in ("dir", "header", "netlist", "corner"):
        if not getattr(a, name):
            print(f"{PROG}: error: no --{name} (or SIGNOFF_{name.upper()})", file=sys.stderr)
            return 2
    for path in (a.header, a.netlist):
        if not path.is_file():
            print(f"{PROG}: error: {path}: missing", file=sys.stderr)
            return 2
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"{PROG}: error: {tool} is not installed", file=sys.stderr)
            return 2
    try:
        result = characterise(a.dir.resolve(), a.header.resolve(), a.netlist.resolve(), a.corner)
    except (BenchError, MeasureError) as e:
        print(f"{PROG}: error: {e}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
