#!/usr/bin/env python3
"""Draws the datasheet's AC, trim and two-tone plots into doc/ from a sign-off folder."""

from __future__ import annotations

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

try:
    import matplotlib
except ImportError:
    sys.exit("plots.py: error: matplotlib is not installed (pip install matplotlib)")
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MultipleLocator  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

PROG = "plots.py"

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
COLOURS = {
    "typical": "black",
    "slow_cold": "tab:blue",
    "slow_hot": "tab:purple",
    "fast_cold": "tab:green",
    "fast_hot": "tab:red",
}
TRIM_CODES = 16

# frequency spans of the plots
AC_SPAN_HZ = (10e6, 40e6)
SPECTRUM_SPAN_HZ = (10e6, 30e6)

# 800 x 500 pixels
FIGURE_INCHES = (8.0, 5.0)
DPI = 100

CODE_RE = re.compile(r"^code = (-?\d+)\s*$", re.MULTILINE)


class PlotError(Exception):
    """A plot cannot be drawn; the message says why."""


# --------------------------------------------------------------------------
# reading the sign-off folder


def read_text(path: Path) -> str:
    if not path.is_file():
        raise PlotError(f"{path}: missing file")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise PlotError(f"{path}: cannot read: {e}") from None


def logged_code(run_dir: Path) -> int | None:
    """The trim code that the trim search echoed into run.log, or None."""
    log = run_dir / "run.log"
    codes = {int(c) for c in CODE_RE.findall(read_text(log))}
    if len(codes) > 1:
        raise PlotError(f"{log}: more than one trim code: {sorted(codes)}")
    code = codes.pop() if codes else None
    if code is not None and not 0 <= code < TRIM_CODES:
        raise PlotError(f"{log}: the trim search found no code (code = {code})")
    return code


def netlist_note(run_dir: Path) -> str:
    """Which netlist a run simulated, from the cells.spice that signoff leaves."""
    cells = run_dir / "cells.spice"
    if not cells.is_file():
        return "netlist not recorded in the run folder"
    extracted = re.findall(r"^\* (\S+), extracted", read_text(cells), re.MULTILINE)
    if extracted:
        return f"{', '.join(extracted)} extracted, other cells schematic"
    return "schematic"


def common_note(run_dirs: list[Path]) -> str:
    notes = {netlist_note(d) for d in run_dirs}
    if len(notes) > 1:
        raise PlotError("the runs did not simulate the same netlist: " + "; ".join(sorted(notes)))
    return notes.pop()


def read_values(folder: Path, row: str) -> dict[str, float]:
    """Each corner's value of one row of spec/values.csv."""
    path = folder / "spec" / "values.csv"
    lines = read_text(path).splitlines()
    values: dict[str, float] = {}
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise PlotError(f"{path}: expected the columns row, where, value, unit, netlist")
    for number, record in enumerate(reader, start=2):
        if record["row"] != row:
            continue
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise PlotError(f"{path}:{number}: {row} value {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {row} value is not finite")
        values[record["where"]] = value
    if not values:
        raise PlotError(f"{path}: no {row} row")
    return values


def in_span(freq: np.ndarray, span: tuple[float, float], where: Path) -> np.ndarray:
    inside = (freq >= span[0]) & (freq <= span[1])
    if np.count_nonzero(inside) < 2:
        raise PlotError(f"{where}: fewer than two points between "
                        f"{span[0] / 1e6:g} and {span[1] / 1e6:g} MHz")
    return inside


def gain_db(magnitude: np.ndarray, where: Path) -> np.ndarray:
    if not np.all(magnitude > 0):
        raise PlotError(f"{where}: a gain of zero cannot be drawn in dB")
    return 20 * np.log10(magnitude)


# --------------------------------------------------------------------------
# the three plots, each read in full before anything is drawn


def read_ac_response(folder: Path) -> dict:
    curves = []
    for corner in CORNERS:
        run_dir = folder / "spec" / "ac" / corner
        data = measure.read_wrdata(run_dir / "ac_response.dat", "frequency")
        freq = data.scale
        inside = in_span(freq, AC_SPAN_HZ, data.path)
        curves.append({
            "corner": corner,
            "code": logged_code(run_dir),
            "freq": freq[inside],
            "db": gain_db(np.abs(data.complex("vdiff"))[inside], data.path),
        })
    note = common_note([folder / "spec" / "ac" / c for c in CORNERS])
    return {"curves": curves, "note": f"ac bench at every corner, best trim code, {note}"}


def read_trim_response(folder: Path) -> dict:
    run_dir = folder / "spec" / "model" / "typical"
    path = run_dir / "trim_response.csv"
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    expected = ["freq_hz"] + [f"code{c}" for c in range(TRIM_CODES)]
    if not lines or [h.strip() for h in lines[0].split(",")] != expected:
        raise PlotError(f"{path}: the header must be {','.join(expected)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(expected):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(expected)}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a line of numbers: {line.strip()[:80]!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise PlotError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} data rows, need at least 2")
    table = np.asarray(rows)
    freq = table[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise PlotError(f"{path}: freq_hz must be positive and strictly increasing")
    inside = in_span(freq, AC_SPAN_HZ, path)
    return {
        "freq": freq[inside],
        "db": gain_db(table[inside, 1:], path),
        "note": f"model bench at typical, {netlist_note(run_dir)}",
    }


def read_two_tone(folder: Path) -> dict:
    im3 = read_values(folder, "im3")
    unknown = sorted(set(im3) - set(CORNERS))
    if unknown:
        raise PlotError(f"{folder / 'spec' / 'values.csv'}: im3 at unknown corners {unknown}")
    corner = max(im3, key=im3.get)
    run_dir = folder / "spec" / "im3" / corner
    data = measure.read_wrdata(run_dir / "im3.dat", "time")

    # bins on the window's own grid, so the tones and products fall on bins
    step = 1.0 / measure.WINDOW_S
    first, last = (round(f / step) for f in SPECTRUM_SPAN_HZ)
    freq = np.arange(first, last + 1) * step
    try:
        amplitude = np.abs(measure.window_spectrum(data.scale, [data.real("vout")], freq)[0])
    except measure.MeasureError as e:
        raise PlotError(f"{data.path}: {e}") from None

    marked = {f: int(np.argmin(np.abs(freq - f))) for f in measure.IM3_FREQS}
    a17, a19, a21, a23 = (amplitude[marked[f]] for f in measure.IM3_FREQS)
    if not min(a19, a21) > 0 or not max(a17, a23) > 0:
        raise PlotError(f"{data.path}: a tone or third-order product is exactly zero")

    # the bins must give the figure that signoff judged, or the file is not that run's
    dbc = 20 * math.log10(max(a17, a23) / min(a19, a21))
    if abs(dbc - im3[corner]) > 0.01:
        raise PlotError(f"{data.path}: IM3 from the bins is {dbc:.2f} dBc, but values.csv "
                        f"gives {im3[corner]:.2f} dBc at {corner}")

    floor = amplitude.max() * 1e-9
    return {
        "corner": corner,
        "code": logged_code(run_dir),
        "freq": freq,
        "dbv": 20 * np.log10(np.maximum(amplitude, floor)),
        "marked": marked,
        "dbc": dbc,
        "note": (f"im3 bench at the worst IM3 corner, last {measure.WINDOW_S * 1e6:g} us, "
                 f"Hann window, {netlist_note(run_dir)}"),
    }


# --------------------------------------------------------------------------
# drawing


def new_figure():
    fig, ax = plt.subplots(figsize=FIGURE_INCHES, dpi=DPI)
    fig.subplots_adjust(left=0.1, right=0.97, top=0.96, bottom=0.17)
    ax.grid(True, color="0.85", linewidth=0.6)
    return fig, ax


def save(fig, note: str, out: Path, source: Path) -> None:
    fig.text(0.01, 0.015, note, fontsize=7.5, color="0.35")
    fig.canvas.draw()
    image = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())).convert("RGB")
    plt.close(fig)

    # a 256-colour palette keeps sixteen anti-aliased curves well under 100 kB
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", f"doc/plots.py, from {source}")
    info.add_text("Description", note)
    image.quantize(colors=256).save(out, optimize=True, pnginfo=info)


def with_code(label: str, code: int | None) -> str:
    return label if code is None else f"{label}, code {code}"


def draw_ac_response(plot: dict, out: Path, source: Path) -> None:
    fig, ax = new_figure()
    for curve in plot["curves"]:
        ax.plot(curve["freq"] / 1e6, curve["db"], color=COLOURS[curve["corner"]],
                linewidth=1.2, label=with_code(curve["corner"], curve["code"]))
    ax.set_xlim(AC_SPAN_HZ[0] / 1e6, AC_SPAN_HZ[1] / 1e6)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("differential gain (dB)")
    ax.yaxis.set_major_locator(MultipleLocator(5))
    ax.legend(loc="upper right", fontsize=9)
    save(fig, plot["note"], out, source)


def draw_trim_response(plot: dict, out: Path, source: Path) -> None:
    fig, ax = new_figure()
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.92, TRIM_CODES))
    for code in range(TRIM_CODES):
        ax.plot(plot["freq"] / 1e6, plot["db"][:, code], color=colours[code],
                linewidth=1.0, label=f"code {code}")
    ax.set_xlim(plot["freq"][0] / 1e6, plot["freq"][-1] / 1e6)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("differential gain (dB)")
    ax.yaxis.set_major_locator(MultipleLocator(5))
    ax.legend(loc="upper right", fontsize=7.5, ncol=2)
    save(fig, plot["note"], out, source)


def draw_two_tone(plot: dict, out: Path, source: Path) -> None:
    fig, ax = new_figure()
    freq_mhz = plot["freq"] / 1e6
    dbv = plot["dbv"]
    bottom = math.floor((dbv.min() - 10) / 20) * 20
    ax.vlines(freq_mhz, bottom, dbv, color="0.55", linewidth=1.5)
    ax.plot(freq_mhz, dbv, "o", color="0.55", markersize=3,
            label=with_code(f"output at {plot['corner']}", plot["code"]))
    tones = [plot["marked"][f] for f in measure.IM3_FREQS[1:3]]
    products = [plot["marked"][f] for f in (measure.IM3_FREQS[0], measure.IM3_FREQS[3])]
    ax.plot(freq_mhz[tones], dbv[tones], "o", color="tab:blue", markersize=7,
            label="tones, 19 and 21 MHz")
    ax.plot(freq_mhz[products], dbv[products], "s", color="tab:red", markersize=7,
            label=f"third order, 17 and 23 MHz ({plot['dbc']:.1f} dBc)")
    ax.set_xlim(SPECTRUM_SPAN_HZ[0] / 1e6 - 0.5, SPECTRUM_SPAN_HZ[1] / 1e6 + 0.5)
    # headroom above the tones keeps the legend clear of the stems
    ax.set_ylim(bottom, math.ceil((dbv.max() + 30) / 10) * 10)
    ax.yaxis.set_major_locator(MultipleLocator(20))
    ax.set_xticks(np.arange(SPECTRUM_SPAN_HZ[0], SPECTRUM_SPAN_HZ[1] + 1, 2e6) / 1e6)
    ax.set_xlabel("frequency (MHz), 1 MHz bins")
    ax.set_ylabel("differential output (dBV peak per bin)")
    ax.legend(loc="upper right", fontsize=9)
    save(fig, plot["note"], out, source)


PLOTS = {
    "ac_response": (read_ac_response, draw_ac_response),
    "trim_response": (read_trim_response, draw_trim_response),
    "two_tone": (read_two_tone, draw_two_tone),
}


# --------------------------------------------------------------------------
# command line


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog=PROG, description=__doc__.strip())
    ap.add_argument("folder", nargs="?", default="build/signoff/biquad",
                    help="sign-off folder (default build/signoff/biquad)")
    ap.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNGs (default doc)")
    ap.add_argument("--only", nargs="+", choices=sorted(PLOTS), metavar="PLOT",
                    help=f"draw only these: {', '.join(PLOTS)}")
    a = ap.parse_args(argv)

    folder = Path(a.folder)
    out = Path(a.out)
    names = a.only or list(PLOTS)
    try:
        if not folder.is_dir():
            raise PlotError(f"{folder}: no such sign-off folder")
        if not out.is_dir():
            raise PlotError(f"{out}: no such output folder")
        # every plot is read before any PNG is written, so a failure leaves doc/ as it was
        data = {name: PLOTS[name][0](folder) for name in names}
    except (PlotError, measure.MeasureError) as e:
        print(f"{PROG}: error: {e}", file=sys.stderr)
        return 1

    for name in names:
        png = out / f"{name}.png"
        PLOTS[name][1](data[name], png, folder)
        print(f"{PROG}: wrote {png} ({png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
