#!/usr/bin/env python3
"""Types the results tables of README.md and doc/datasheet.md out of one sign-off folder of biquad."""

from __future__ import annotations

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from model import figures  # noqa: E402

PROG = "tables.py"
LIMITS = ROOT / "signoff" / "biquad.limits.toml"
OWN = ROOT / "signoff" / "biquad.toml"
MODEL_ROWS = ("model_f0", "model_q", "model_gain")
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
BLOCK_RE = re.compile(r"(<!-- tables\.py: (\w+) -->\n)(.*?)(<!-- end -->)", re.DOTALL)

# row: label, decimals, scale (the figure times scale is printed)
ROWS = {
    "f0_trimmed": ("F0 at the best code (MHz)", 2, 1),
    "q": ("Q", 2, 1),
    "gain_f0": ("gain at F0 (dB)", 2, 1),
    "function_typical": ("20 MHz tone gain, transient (dB)", 2, 1),
    "function_corners": ("40 MHz rejection, transient (dB)", 1, 1),
    "im3": ("IM3, 19 and 21 MHz at 100 mV pp each (dBc)", 1, 1),
    "im3_stretch": ("IM3, stretch (dBc)", 1, 1),
    "cm_loop_bp": ("band-pass CM loop margin (deg)", 1, 1),
    "cm_loop_lp": ("low-pass CM loop margin (deg)", 1, 1),
    "startup": ("start-up with a 20 MHz pilot tone (us)", 2, 1),
    "power": ("supply power (mW)", 3, 1),
    "noise_stretch": ("input noise at F0, stretch (nV/rtHz)", 0, 1),
    "q_mismatch": ("sigma of Q over its mean (%)", 2, 100),
    "offset_mismatch": ("sigma of output offset (mV)", 2, 1),
    "model_f0": ("model against filter on F0 (%)", 3, 1),
    "model_q": ("model against filter on Q (%)", 3, 1),
    "model_gain": ("model against filter on gain at F0 (dB)", 4, 1),
    "pd_current": ("supply current in power-down (uA)", 2, 1),
    "pd_current_fast_hot": ("supply current in power-down, fast_hot (uA)", 2, 1),
    "psrr_trim": ("vdd to differential output at 20 MHz, trim pins from vdd (dB)", 1, 1),
    "ptat_ramp": ("PTAT drop after a supply ramp (mV)", 1, 1),
    "ptat_wake": ("PTAT drop after a wake-up (mV)", 1, 1),
}


class TableError(Exception):
    """A table cannot be typed out; the message says why."""


def read_text(path: Path) -> str:
    if not path.is_file():
        raise TableError(f"{path}: missing")
    return path.read_text(errors="replace")


def log_figures(path: Path) -> dict[str, float]:
    return figures(read_text(path))


def need(found: dict[str, float], name: str, where: Path) -> float:
    if name not in found:
        raise TableError(f"{where}: no '{name} = ...' line")
    return found[name]


def read_values(folder: Path) -> dict[tuple[str, str], float]:
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: missing")
    values = {}
    with open(path, newline="") as f:
        for rec in csv.DictReader(f):
            try:
                values[(rec["row"], rec["where"])] = float(rec["value"])
            except (KeyError, ValueError):
                raise TableError(f"{path}: not a row of figures: {rec}") from None
    if not values:
        raise TableError(f"{path}: no figures")
    return values


def fmt(value: float, decimals: int) -> str:
    if round(value, decimals) == 0:
        value = 0.0
    return f"{value:.{decimals}f}"


def limit_text(row: dict, scale: float) -> str:
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min'] * scale:g}")
    if "max" in row:
        parts.append(f"at most {row['max'] * scale:g}")
    text = ", ".join(parts)
    if row.get("stretch"):
        text += " (stretch)"
    if row.get("corners"):
        text += ", " + ", ".join(row["corners"])
    return text


def results_table(folder: Path, rows: list[dict], values) -> str:
    head = "| Row | Limit | Source | " + " | ".join(CORNERS) + " |"
    lines = [head, "|" + "---|" * (len(CORNERS) + 3)]
    for row in rows:
        name = row["name"]
        if name not in ROWS:
            raise TableError(f"row {name} of the limits has no label in {PROG}")
        label, decimals, scale = ROWS[name]
        cells = []
        for corner in CORNERS:
            if row.get("samples"):
                key = next((k for k in values if k[0] == name and k[1].startswith(corner + ",")), None)
            else:
                key = (name, corner)
            if key is None or key not in values:
                if row.get("corners") and corner not in row["corners"]:
                    cells.append("")
                    continue
                raise TableError(f"{folder}: no figure of row {name} at {corner}")
            cells.append(fmt(values[key] * scale, decimals))
        source = "model against extracted core" if name in MODEL_ROWS else "extracted core"
        lines.append(f"| {label} | {limit_text(row, scale)} | {source} | " + " | ".join(cells) + " |")
        if name == "f0_trimmed":
            codes, raw = [], []
            for corner in CORNERS:
                path = folder / "spec" / "ac" / corner / "run.log"
                found = log_figures(path)
                codes.append(str(int(need(found, "code", path))))
                raw.append(fmt(need(found, "f0_untrimmed_mhz", path), 2))
            lines.append("| best trim code | | extracted core | " + " | ".join(codes) + " |")
            lines.append("| F0 before trim, code 7 (MHz) | | extracted core | " + " | ".join(raw) + " |")
    return "\n".join(lines) + "\n"


def model_table(folder: Path) -> str:
    head = ("| Corner | best code | filter F0 (MHz) | model F0 (MHz) | distant code | "
            "filter F0 (MHz) | model F0 (MHz) | worse F0 error (%) | filter Q | model Q | "
            "filter gain (dB) | model gain (dB) | filter IM3 (dBc) | model IM3 (dBc) |")
    lines = [head, "|" + "---|" * 14]
    for corner in CORNERS:
        path = folder / "spec" / "model" / corner / "command.log"
        found = log_figures(path)
        get = lambda name: need(found, name, path)  # noqa: E731
        im3_path = folder / "spec" / "im3" / corner / "post.log"
        filter_im3 = need(log_figures(im3_path), "im3_dbc", im3_path)
        lines.append(
            f"| {corner} | {int(get('code'))} | {get('filter_f0_mhz'):.3f} | {get('model_f0_mhz'):.3f} | "
            f"{int(get('code_far'))} | {get('filter_f0_far_mhz'):.3f} | {get('model_f0_far_mhz'):.3f} | "
            f"{get('f0_error_pct'):.3f} | {get('q'):.3f} | {get('model_q'):.3f} | "
            f"{get('gain_db'):.3f} | {get('model_gain_db'):.3f} | {filter_im3:.1f} | {get('model_im3_dbc'):.1f} |")
    return "\n".join(lines) + "\n"


def trim_table(folder: Path) -> str:
    head = "| Corner | F0 at code 7, before trim (MHz) | chosen code | F0 at the chosen code (MHz) |"
    lines = [head, "|---|---|---|---|"]
    for corner in CORNERS:
        path = folder / "spec" / "ac" / corner / "run.log"
        found = log_figures(path)
        lines.append(f"| {corner} | {need(found, 'f0_untrimmed_mhz', path):.2f} | "
                     f"{int(need(found, 'code', path))} | {need(found, 'f0_mhz', path):.2f} |")
    return "\n".join(lines) + "\n"


def code_table(folder: Path) -> str:
    path = folder / "spec" / "model" / "typical" / "command.log"
    found = log_figures(path)
    table = {c: need(found, f"f0_code{c}_mhz", path) for c in range(16)}
    lines = ["| Code | " + " | ".join(str(c) for c in range(8)) + " |", "|" + "---|" * 9]
    lines.append("| F0 (MHz) | " + " | ".join(f"{table[c]:.2f}" for c in range(8)) + " |")
    lines.append("| Code | " + " | ".join(str(c) for c in range(8, 16)) + " |")
    lines.append("| F0 (MHz) | " + " | ".join(f"{table[c]:.2f}" for c in range(8, 16)) + " |")
    return "\n".join(lines) + "\n"


def fill(path: Path, tables: dict[str, str]) -> int:
    text = read_text(path)
    seen = []

    def swap(m):
        name = m.group(2)
        if name not in tables:
            raise TableError(f"{path}: unknown table {name!r}")
        seen.append(name)
        return m.group(1) + tables[name] + m.group(4)

    new = BLOCK_RE.sub(swap, text)
    if not seen:
        raise TableError(f"{path}: no '<!-- tables.py: NAME -->' block")
    path.write_text(new)
    return len(seen)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog=PROG, description=__doc__)
    ap.add_argument("folder", type=Path, nargs="?", default=ROOT / "build" / "signoff" / "biquad")
    ap.add_argument("--files", type=Path, nargs="+",
                    default=[ROOT / "README.md", ROOT / "doc" / "datasheet.md"])
    a = ap.parse_args(argv)
    try:
        if not a.folder.is_dir():
            raise TableError(f"{a.folder}: no such sign-off folder")
        rows = tomllib.loads(read_text(LIMITS))["spec"] + tomllib.loads(read_text(OWN)).get("spec", [])
        values = read_values(a.folder)
        tables = {
            "results": results_table(a.folder, rows, values),
            "model": model_table(a.folder),
            "trim": trim_table(a.folder),
            "codes": code_table(a.folder),
        }
        for path in a.files:
            count = fill(path, tables)
            print(f"{PROG}: {path}: {count} tables")
    except (TableError, OSError, tomllib.TOMLDecodeError) as e:
        print(f"{PROG}: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
