#!/usr/bin/env python3
"""Model bench: the filter's figures at one corner, the model's parameter file, and the model's F0 against the filter's."""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import IM3_FREQS, MeasureError, read_wrdata, window_spectrum  # noqa: E402

PROG = "model.py"
ROOT = Path(__file__).resolve().parent.parent
CODES = 16
TARGET_HZ = 20e6

# tone sweep of the model: a coarse log grid, then a fine one around its peak
COARSE = (0.55, 1.8, 41)
FINE_SPAN = 0.03
FINE_POINTS = 31
SWEEP_AMP_V = 0.01

# each tone of the two-tone run, differential peak (runs.sp)
TONE_V = 0.05

FIGURE_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
TONE_RE = re.compile(r"^tone\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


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
        raise BenchError(f"F0 not positive (model {model}, filter {filt})")
    return 100.0 * abs(model - filt) / filt


def compare(filter_best: float, model_best: float, filter_far: float, model_far: float):
    """Errors at the best and the distant code, and the worse of the two."""
    err_best = error_pct(model_best, filter_best)
    err_far = error_pct(model_far, filter_far)
    return err_best, err_far, max(err_best, err_far)


# --------------------------------------------------------------------------
# third-order coefficient


def a3_from_tones(x17: complex, x19: complex, x21: complex, x23: complex) -> tuple[float, float]:
    """a3 of y = h + a3 h^3 from the output's complex tone amplitudes, and the IM3 in dBc.

    Each product is (3/4) a3 A1^2 A2, with A1 and A2 the tones of h; the cubic also
    moves the output's own tones by (3/4) a3 (A1^2 + 2 A2^2), which a few passes
    take back out. The larger product sets |a3|, like the im3 row's worse side.
    """
    y19, y21 = abs(x19), abs(x21)
    if not (y19 > 0 and y21 > 0):
        raise BenchError("a tone of the two-tone run is missing")

    # The sign is taken as compressive, not measured: in the filter the distortion
    # arises inside the loop, and the two products' phases fit no memoryless cubic.
    a3, h19, h21 = 0.0, y19, y21
    for _ in range(8):
        a3 = -max(abs(x17) / (0.75 * h19 * h19 * h21), abs(x23) / (0.75 * h21 * h21 * h19))
        h19 = y19 / (1 + 0.75 * a3 * (h19 * h19 + 2 * h21 * h21))
        h21 = y21 / (1 + 0.75 * a3 * (h21 * h21 + 2 * h19 * h19))
    im3 = 20 * math.log10(max(abs(x17), abs(x23)) / min(y19, y21))
    return a3, im3


# --------------------------------------------------------------------------
# model's F0 from its own output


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
    """The model compiled with its sweep harness, run on one parameter file."""

    def __init__(self, work: Path, params: Path):
        self.work = work.resolve()
        self.params = params.resolve()
        self.binary = self.work / "sweep.vvp"
        run(["iverilog", "-g2012", "-s", "sweep", "-o", str(self.binary),
             str(ROOT / "model" / "biquad.sv"), str(ROOT / "model" / "sweep.sv")],
            self.work, self.work / "iverilog.log", 300)

    def sweep(self, code: int, fstart: float, fstop: float, points: int, tag: str):
        out = run(["vvp", "-n", str(self.binary), f"+params={self.params}", f"+code={code}",
                   f"+fstart_hz={fstart:.9e}", f"+fstop_hz={fstop:.9e}", f"+points={points}",
                   f"+amp_v={SWEEP_AMP_V}"],
                  self.work, self.work / f"sweep_{tag}.log", 1200)
        return parse_sweep(out, f"sweep {tag}")

    def f0(self, code: int, near: float) -> float:
        lo, hi, n = COARSE
        f, g = self.sweep(code, near * lo, near * hi, n, f"code{code}_coarse")
        rough = sweep_peak(f, g)
        f, g = self.sweep(code, rough * (1 - FINE_SPAN), rough * (1 + FINE_SPAN), FINE_POINTS,
                          f"code{code}_fine")
        return sweep_peak(f, g)


# --------------------------------------------------------------------------
# parameter file


def write_params(path: Path, corner: str, table: list[float], q: float, gain_db: float,
                 offset_v: float, a3: float, vocm_v: float) -> None:
    lines = [
        f"# savanna-biquad model parameters, corner {corner}, written by benches/model.py",
        "# from ngspice runs of the filter with the drawn core extracted",
        f"corner {corner}",
    ]
    lines += [f"f0_code {c} {f:.9e}" for c, f in enumerate(table)]
    lines += [
        f"q {q:.9g}",
        f"gain_db {gain_db:.9g}",
        f"offset_v {offset_v:.9e}",
        f"a3_per_v2 {a3:.9g}",
        f"vocm_v {vocm_v:.9g}",
    ]
    path.write_text("\n".join(lines) + "\n")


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


def deck(template: Path, work: Path, header: Path, netlist: Path, code: int | None = None) -> Path:
    text = template.read_text()
    text = (text.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist))
            .replace("@TOP@", str(work / "biquad_top.spice")).replace("@ROOT@", str(ROOT)))
    if code is not None:
        text = text.replace("@CODE@", str(code))
    if "@" in "".join(ln for ln in text.splitlines() if not ln.startswith("*")):
        raise BenchError(f"{template}: a placeholder is left")
    path = work / template.name
    path.write_text(text)
    return path


def prepare(work: Path) -> None:
    # The core comes extracted from the netlist that signoff supplies, so the top
    # level's own include of the core's schematic is dropped.
    top = (ROOT / "spice" / "biquad.spice").read_text().splitlines()
    kept = [ln for ln in top if not re.match(r"^\.include\s+biquad_core\.spice\s*$", ln)]
    if len(kept) != len(top) - 1:
        raise BenchError("spice/biquad.spice: expected exactly one include of biquad_core.spice")
    (work / "biquad_top.spice").write_text("\n".join(kept) + "\n")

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


def characterise(work: Path, header: Path, netlist: Path, corner: str) -> dict[str, float]:
    prepare(work)
    here = ROOT / "benches" / "model"

    found = ngspice(deck(here / "codes.sp", work, header, netlist), work)
    table = code_table(found, "codes.log")
    best = best_code(table)
    far = distant_code(best)
    trim_response(work, work / "trim_response.csv")

    found = ngspice(deck(here / "runs.sp", work, header, netlist, best), work)
    q = need(found, "q", "runs.log")
    gain_db = need(found, "gain_db", "runs.log")
    offset_v = need(found, "offset_v", "runs.log")
    vocm_v = need(found, "vocm_v", "runs.log")
    tones = read_wrdata(work / "twotone.dat", "time")
    x17, x19, x21, x23 = window_spectrum(tones.scale, [tones.real("vout")], IM3_FREQS)[0]
    # A failed two-tone run leaves the offset run's record behind, with no tones in it.
    if min(abs(x19), abs(x21)) < 0.1 * TONE_V:
        raise BenchError(f"twotone.dat: output tones of {abs(x19):.3g} and {abs(x21):.3g} V "
                         f"for {TONE_V} V tones at the input")
    a3, im3 = a3_from_tones(x17, x19, x21, x23)

    params = work / "model.params"
    write_params(params, corner, table, q, gain_db, offset_v, a3, vocm_v)

    model = Model(work, params)
    model_best = model.f0(best, table[best])
    model_far = model.f0(far, table[far])
    err_best, err_far, worst = compare(table[best], model_best, table[far], model_far)

    return {
        "code": best,
        "code_far": far,
        "filter_f0_mhz": table[best] / 1e6,
        "model_f0_mhz": model_best / 1e6,
        "filter_f0_far_mhz": table[far] / 1e6,
        "model_f0_far_mhz": model_far / 1e6,
        "error_best_pct": err_best,
        "error_far_pct": err_far,
        "f0_error_pct": worst,
        "q": q,
        "gain_db": gain_db,
        "offset_mv": offset_v * 1e3,
        "vocm_v": vocm_v,
        "a3_per_v2": a3,
        "im3_dbc": im3,
    }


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
