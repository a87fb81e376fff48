#!/usr/bin/env python3
"""Output noise of the filter at F0 by device and by cell, from an ngspice noise summary."""

from __future__ import annotations

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

PROG = "noise_parts.py"

# onoise_<prefix>.<instance path>.<device>.<model instance> = value, one total a device;
# the per-source entries carry a suffix after the model instance and are skipped
LINE_RE = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")
DEVICE_RE = re.compile(r"^onoise_[a-z]\.xdut\.xf\.(?P<path>.+)\.(?P<model>n[a-z0-9_]+)$")
MODELS = ("nsg13_lv_nmos", "nsg13_lv_pmos", "nr1")


class NoiseError(Exception):
    pass


def read_summary(path: Path) -> tuple[float, dict[str, float]]:
    """Total output noise density and each device's share, both in V/rtHz."""
    if not path.is_file():
        raise NoiseError(f"{path}: no noise summary")
    total = None
    devices: dict[str, float] = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or " noise = " in line:
            continue
        m = LINE_RE.match(line)
        if not m:
            raise NoiseError(f"{path}:{number}: unparsed line {line!r}")
        name, text = m.groups()
        try:
            value = float(text)
        except ValueError:
            raise NoiseError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path}:{number}: {name} = {text} is no noise density")
        if name == "onoise_spectrum":
            total = value
            continue
        d = DEVICE_RE.match(name)
        if d and d.group("model") in MODELS:
            devices[d.group("path")] = value
    if total is None or total <= 0:
        raise NoiseError(f"{path}: no onoise_spectrum")
    if not devices:
        raise NoiseError(f"{path}: no device totals")
    return total, devices


def cell_of(path: str) -> str:
    """xcore.xgm2.xm3 -> xcore.xgm2, xgm1.xr1_0 -> xgm1."""
    return path.rsplit(".", 1)[0] if "." in path else path


def shares(total: float, devices: dict[str, float]) -> tuple[dict[str, float], float]:
    """Each cell's share of the output noise power, and the devices' sum against the total."""
    cells: dict[str, float] = defaultdict(float)
    for path, value in devices.items():
        cells[cell_of(path)] += value * value
    power = total * total
    covered = sum(cells.values()) / power
    return {c: p / power for c, p in cells.items()}, covered


def table(total: float, devices: dict[str, float], count: int) -> str:
    cells, covered = shares(total, devices)
    if not 0.97 <= covered <= 1.03:
        raise NoiseError(f"the device totals add up to {100 * covered:.1f}% of onoise_spectrum squared")
    lines = ["| Cell | Share of output noise power |", "|---|---|"]
    for cell, share in sorted(cells.items(), key=lambda item: -item[1]):
        lines.append(f"| {cell} | {100 * share:.1f}% |")
    lines += ["", "| Device | Share of output noise power |", "|---|---|"]
    top = sorted(devices.items(), key=lambda item: -item[1])[:count]
    for path, value in top:
        lines.append(f"| {path} | {100 * value * value / total ** 2:.1f}% |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=PROG, description=__doc__)
    parser.add_argument("summary", type=Path, help="noise_parts.txt written by the noise_parts deck")
    parser.add_argument("--top", type=int, default=12, help="devices listed")
    args = parser.parse_args(argv)
    try:
        total, devices = read_summary(args.summary)
        sys.stdout.write(table(total, devices, args.top))
    except NoiseError as err:
        print(f"{PROG}: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
