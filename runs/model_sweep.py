#!/usr/bin/env python3
"""IM3 against tone level and the response at every trim code, from the model run on each corner's model.params."""

from __future__ import annotations

import argparse
import importlib.util
import math
import shutil
import sys
import time
from pathlib import Path

import numpy as np

PROG = "model_sweep.py"
ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
CODES = 16

# two-tone runs
LEVELS_MV = (25, 50, 100, 150, 200)
IM3_LIMIT_DBC = -36.0

# The closed form takes each cubic term to first order, on tones that it compresses to
# first order too. At the smallest level that holds to about 0.01 dB; near the limit's
# level the higher-order products that two cubics in the loop make move the model's IM3
# by a few tenths of a dB.
SMALL_TOLERANCE_DB = 0.05
LIMIT_TOLERANCE_DB = 0.5


def load_bench():
    path = ROOT / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    # dataclasses look their module up by name
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


bench = load_bench()
F1_HZ = bench.F1_HZ
F2_HZ = bench.F2_HZ


class SweepError(Exception):
    """A file is missing or garbled, or a run failed; the message says which."""


# --------------------------------------------------------------------------
# two-tone arithmetic


def slope(level_a: float, im3_a: float, level_b: float, im3_b: float) -> float:
    """Change of IM3 in dB for each dB of tone level."""
    return (im3_b - im3_a) / (20 * math.log10(level_b / level_a))


def node_voltages(p, code: int, f: float, i_bp: complex, i_lp: complex) -> tuple[complex, complex]:
    """Band-pass and low-pass node voltages for currents injected into the two nodes."""
    s = 2j * math.pi * f
    y = np.array([[s * p.ca_f[code] + p.gbp_s[code] + bench.loop_conductance(p, code), p.gm2_s],
                  [-p.gm1_s, s * p.cb_f[code] + p.glp_s[code]]])
    v = np.linalg.solve(y, [i_bp, i_lp])
    return complex(v[0]), complex(v[1])


def injected(p, code: int, f: float, gate: complex, bp: complex, lp: complex) -> tuple[complex, complex]:
    """Node voltages at f from the cubic terms, given each controlling voltage's cubic part.

    Gm5, the damping and Gm2 drive the band-pass node and Gm1 and the loss the low-pass
    node; a node capacitance's term is a charge, so it enters as s C times it.
    """
    s = 2j * math.pi * f
    i_bp = (p.gm5_s * p.gm5_a3_per_v2 * gate
            - p.gbp_s[code] * p.damping_a3_per_v2 * bp
            - s * p.ca_f[code] * p.ca_a3_per_v2 * bp
            - p.gm2_s * p.gm2_a3_per_v2 * lp)
    i_lp = (p.gm1_s * p.gm1_a3_per_v2 * bp
            - p.glp_s[code] * p.lp_loss_a3_per_v2 * lp
            - s * p.cb_f[code] * p.cb_a3_per_v2 * lp)
    return node_voltages(p, code, f, i_bp, i_lp)


def tones(p, code: int, amp: float, compressed: bool) -> dict[float, tuple[complex, complex, complex]]:
    """Gate, band-pass and low-pass phasors of both tones, with the tones' own compression.

    Each cubic term puts (3/4) a3 (|X1|^2 + 2 |X2|^2) X1 back at the first tone's own
    frequency, and likewise at the second's, which is taken to first order too.
    """
    gate = p.coupling * amp
    out = {}
    for f in (F1_HZ, F2_HZ):
        v1, v2 = node_voltages(p, code, f, p.gm5_s * gate, 0)
        out[f] = (complex(gate), v1, v2)
    if not compressed:
        return out
    moved = {}
    for f, other in ((F1_HZ, F2_HZ), (F2_HZ, F1_HZ)):
        parts = [0.75 * (abs(x) ** 2 + 2 * abs(y) ** 2) * x for x, y in zip(out[f], out[other])]
        d1, d2 = injected(p, code, f, *parts)
        moved[f] = (out[f][0], out[f][1] + d1, out[f][2] + d2)
    return moved


def product(p, code: int, f1: float, f2: float, amp: float, compressed: bool = False) -> complex:
    """Output phasor at 2 f1 - f2 for two input tones of amplitude amp, cubic terms to first order.

    Each cubic term gives (3/4) a3 X1^2 conj(X2) of its controlling voltage's tones,
    injected where its cell drives, and the buffer's term is added at the output.
    """
    phasors = tones(p, code, amp, compressed)
    parts = [0.75 * x * x * y.conjugate() for x, y in zip(phasors[f1], phasors[f2])]
    v1, _ = injected(p, code, 2 * f1 - f2, *parts)
    return p.buffer_gain * (v1 + p.buffer_a3_per_v2 * parts[1])


def closed_form_im3(p, code: int, level_v: float, compressed: bool = False) -> float:
    """IM3 (dBc) of two tones of level_v peak-to-peak differential each.

    To first order the tones pass as in the linear filter; with `compressed` they and the
    products are taken from the compressed tones.
    """
    amp = level_v / 2
    phasors = tones(p, code, amp, compressed)
    out = []
    for f, other in ((F1_HZ, F2_HZ), (F2_HZ, F1_HZ)):
        v1, v1_other = phasors[f][1], phasors[other][1]
        squeeze = 0.75 * (abs(v1) ** 2 + 2 * abs(v1_other) ** 2) if compressed else 0.0
        out.append(abs(p.buffer_gain * v1 * (1 + p.buffer_a3_per_v2 * squeeze)))
    low = abs(product(p, code, F1_HZ, F2_HZ, amp, compressed))
    high = abs(product(p, code, F2_HZ, F1_HZ, amp, compressed))
    return bench.im3_dbc(out[0], out[1], low, high)


def level_for_im3(p, code: int, target_dbc: float) -> float:
    """Tone level (V peak-to-peak differential) at which closed_form_im3 reaches target_dbc.

    To first order the products grow with the cube of the level and the tones with the
    level, so IM3 rises 2 dB for every dB.
    """
    reference = 0.01
    im3 = closed_form_im3(p, code, reference)
    return reference * 10 ** ((target_dbc - im3) / 40)


# --------------------------------------------------------------------------
# response arithmetic


def sweep_compression_db(p, code: int) -> float:
    """Gain change of the sweep's tone at the peak through the buffer's cubic term.

    The cubic terms in the loop compress it too, by a similar share; this one alone
    shows the order of it.
    """
    amp = abs(bench.transfer(p, code, bench.closed_form(p, code)[0])) / p.buffer_gain * bench.SWEEP_AMP_V
    return 20 * math.log10(1 + 0.75 * p.buffer_a3_per_v2 * amp ** 2)


# --------------------------------------------------------------------------
# runs


class Harness(bench.Model):
    """The bench's model build, whose sweep here refuses any line it does not know."""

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


def run_corner(folder: Path, corner: str, out: Path) -> dict:
    params_path = folder / "spec" / "model" / corner / "model.params"
    params = bench.read_params(params_path)
    if params.corner != corner:
        raise SweepError(f"{params_path}: corner {params.corner}, expected {corner}")
    work = out / corner
    work.mkdir(parents=True, exist_ok=True)
    model = Harness(work, params_path)
    forms = [bench.closed_form(params, c) for c in range(CODES)]

    # IM3 against tone level
    code = bench.best_code([f[0] for f in forms])
    rows = []
    for level_mv in LEVELS_MV:
        bins = model.twotone(code, level_mv * 1e-3, f"{level_mv}mv")
        rows.append({
            "level_mv": level_mv,
            "tones_mv": (bins[0] * 1e3, bins[1] * 1e3),
            "im3_dbc": bench.im3_dbc(*bins),
            "closed_dbc": closed_form_im3(params, code, level_mv * 1e-3, compressed=True),
        })
    limit_v = level_for_im3(params, code, IM3_LIMIT_DBC)
    limit_im3 = bench.im3_dbc(*model.twotone(code, limit_v, "limit"))
    limit_closed = closed_form_im3(params, code, limit_v, compressed=True)

    # response at every code
    codes = []
    for c in range(CODES):
        f0, q0, gain0 = forms[c]
        fstart, fstop = bench.sweep_span(f0, q0)
        freqs, gains = model.sweep(c, fstart, fstop, bench.RESPONSE_POINTS, f"code{c}")
        try:
            f_peak, gain_db, q = bench.response(freqs, gains)
        except bench.BenchError as e:
            raise SweepError(f"{corner} code {c}: {e}") from None
        codes.append({"code": c, "form_mhz": f0 / 1e6, "model_mhz": f_peak / 1e6,
                      "error_pct": 100 * (f_peak / f0 - 1), "form_gain_db": gain0,
                      "gain_db": gain_db, "form_q": q0, "q": q})

    return {"corner": corner, "params": params, "code": code, "rows": rows,
            "limit_mv": limit_v * 1e3, "limit_im3_dbc": limit_im3, "limit_closed_dbc": limit_closed,
            "codes": codes}


# --------------------------------------------------------------------------
# table


def checks(result: dict) -> list[str]:
    """Disagreements of the model with the closed form, one sentence each."""
    corner, first = result["corner"], result["rows"][0]
    failed = []
    if abs(first["im3_dbc"] - first["closed_dbc"]) > SMALL_TOLERANCE_DB:
        failed.append(f"{corner}: IM3 at {first['level_mv']} mV pp is {first['im3_dbc']:.2f} dBc, "
                      f"the closed form gives {first['closed_dbc']:.2f} dBc")
    if abs(result["limit_im3_dbc"] - result["limit_closed_dbc"]) > LIMIT_TOLERANCE_DB:
        failed.append(f"{corner}: IM3 at {result['limit_mv']:.1f} mV pp is "
                      f"{result['limit_im3_dbc']:.2f} dBc, the closed form gives "
                      f"{result['limit_closed_dbc']:.2f} dBc")
    return failed


def corner_section(result: dict) -> list[str]:
    p, code = result["params"], result["code"]
    f0, q, gain_db = bench.closed_form(p, code)
    lines = [
        f"## {result['corner']}",
        "",
        f"From the parameter file's block figures, code {code} is the code nearest 20 MHz, "
        f"with F0 {f0 / 1e6:.2f} MHz, Q {q:.3f} and a gain of {gain_db:.2f} dB. The cubic "
        f"terms are {p.gm1_a3_per_v2:.3g} (Gm1), {p.gm2_a3_per_v2:.3g} (Gm2), "
        f"{p.damping_a3_per_v2:.3g} (damping), {p.lp_loss_a3_per_v2:.3g} (low-pass loss), "
        f"{p.ca_a3_per_v2:.3g} (Ca), {p.cb_a3_per_v2:.3g} (Cb), {p.gm5_a3_per_v2:.3g} (Gm5) and "
        f"{p.buffer_a3_per_v2:.3g} (buffer) /V^2. At the peak the buffer's term "
        f"compresses the sweep's tone by {-sweep_compression_db(p, code):.5f} dB.",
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
        f"To first order the closed form reaches {IM3_LIMIT_DBC:g} dBc at "
        f"{result['limit_mv']:.1f} mV pp a tone. There the model run gives "
        f"{result['limit_im3_dbc']:.2f} dBc and the closed form with the tones' compression "
        f"{result['limit_closed_dbc']:.2f} dBc.",
        "",
        "| Code | Closed-form F0 (MHz) | Model F0 (MHz) | Error (%) | Closed-form gain (dB) | "
        "Peak gain (dB) | Closed-form Q | Q |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for c in result["codes"]:
        lines.append(f"| {c['code']} | {c['form_mhz']:.4f} | {c['model_mhz']:.4f} | "
                     f"{c['error_pct']:+.4f} | {c['form_gain_db']:.3f} | {c['gain_db']:.3f} | "
                     f"{c['form_q']:.3f} | {c['q']:.3f} |")
    return lines + [""]


def table(folder: Path, results: list[dict]) -> str:
    first = results[0]["rows"]
    lines = [
        f"<!-- written by runs/model_sweep.py from {folder} -->",
        "# Model sweep",
        "",
        "These are model figures: the real-number model under Icarus, run on the "
        f"model.params of each corner in {folder}, which the model bench writes from block "
        "runs in place in the filter.",
        "",
        f"Two tones at {F1_HZ / 1e6:g} and {F2_HZ / 1e6:g} MHz drive the filter at levels "
        f"from {first[0]['level_mv']} to {first[-1]['level_mv']} mV peak-to-peak "
        "differential a tone. IM3 is the worse of the products at 2 f1 - f2 and 2 f2 - f1 "
        "over the weaker output tone, and the slope is taken between a level and the one "
        "above it. The closed form takes every cell's cubic term to first order, "
        "(3/4) a3 X1^2 X2 of the tones at its input, injected where the cell drives and "
        "carried to the output by the node equations, with the tones compressed to first "
        "order the same way. The model must agree with it within "
        f"{SMALL_TOLERANCE_DB:g} dB at the smallest level, and within {LIMIT_TOLERANCE_DB:g} dB "
        "at the level where the closed form to first order reaches the specification's "
        f"limit of {IM3_LIMIT_DBC:g} dBc, where the higher-order products of the loop are "
        "no longer small.",
        "",
        f"At every code a 10 mV tone is swept over {bench.RESPONSE_POINTS} points on a log grid "
        "centred on the closed form's F0. F0 and the peak gain come from the peak of "
        "1/gain^2 interpolated on log f, and Q is F0 over the distance between the -3 dB "
        "points.",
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
