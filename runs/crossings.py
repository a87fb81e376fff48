#!/usr/bin/env python3
"""Tables of the runs outside CI, read from the run folders that signoff sim leaves."""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

PROG = "crossings.py"

FIGURE_RE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
NUMBER_RE = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# headroom groups, in the order of the table
GM_GROUPS = ("pair", "cascode", "tail", "tail_cascode", "load", "controlled_load")
HEADROOM_GROUPS = (
    [f"gm{n}_{group}" for n in (1, 2, 3, 5) for group in GM_GROUPS]
    + [f"cmfb_{node}_{group}" for node in ("bp", "lp") for group in ("pair", "tail", "diode")]
    + ["buffer_follower", "buffer_sink", "bias"]
)

# crossings table: column, bench, figure
CROSSING_COLUMNS = (
    ("code", "crossing_ac", "code"),
    ("f0_untrimmed_mhz", "crossing_ac", "f0_untrimmed_mhz"),
    ("f0_mhz", "crossing_ac", "f0_mhz"),
    ("q", "crossing_ac", "q"),
    ("gain_db", "crossing_ac", "gain_db"),
    ("im3_dbc", "crossing_im3", "im3_dbc"),
)


class RunError(Exception):
    """A run folder lacks a figure or holds one that can't be read."""


def read_figures(folder: Path) -> dict[str, float]:
    """Every "name = number" line of a run's deck log and post log.

    A name printed twice must carry the same value both times. The meas
    lines of ngspice pad the name and put two spaces after "=", so they
    never match.
    """
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        raise RunError(f"{folder}: no run.log")
    figures: dict[str, float] = {}
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_RE.match(line)
            if not match:
                continue
            name, text = match.groups()
            if not NUMBER_RE.match(text):
                raise RunError(f"{log}: {name} is not a number: {text!r}")
            value = float(text)
            if name in figures and figures[name] != value:
                raise RunError(f"{log}: {name} printed twice, {figures[name]} and {value}")
            figures[name] = value
    return figures


def need(figures: dict[str, float], name: str, where: str) -> float:
    if name not in figures:
        raise RunError(f"{where}: no figure {name}")
    return figures[name]


def run_folder(out: Path, bench: str, corner: str) -> Path:
    return out / "spec" / bench / corner


def split_corners(text: str) -> list[str]:
    corners = [c.strip() for c in text.split(",") if c.strip()]
    if not corners:
        raise RunError("no corners given")
    return corners


# headroom


def headroom(out: Path, corner: str) -> tuple[dict[str, float], float, str]:
    """Group figures, the worst margin and its group, checked against each other."""
    folder = run_folder(out, "headroom", corner)
    figures = read_figures(folder)
    groups = {g: need(figures, f"{g}_mv", str(folder)) for g in HEADROOM_GROUPS}
    worst = need(figures, "worst_mv", str(folder))
    group = min(groups, key=lambda g: groups[g])
    if not math.isclose(groups[group], worst, rel_tol=1e-4, abs_tol=1e-3):
        raise RunError(f"{folder}: worst_mv = {worst} but {group}_mv = {groups[group]}")
    return groups, worst, group


def headroom_table(out: Path, corners: list[str]) -> str:
    columns = {c: headroom(out, c) for c in corners}
    lines = [
        "| Group (mV) | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for group in HEADROOM_GROUPS:
        cells = [f"{columns[c][0][group]:.1f}" for c in corners]
        lines.append(f"| {group} | " + " | ".join(cells) + " |")
    lines.append("| worst | " + " | ".join(f"{columns[c][1]:.1f}" for c in corners) + " |")
    lines.append("| worst group | " + " | ".join(columns[c][2] for c in corners) + " |")
    return "\n".join(lines) + "\n"


# crossings


def crossing_row(out: Path, corner: str, headroom_out: Path) -> list[str]:
    figures = {}
    for bench in dict.fromkeys(bench for _, bench, _ in CROSSING_COLUMNS):
        folder = run_folder(out, bench, corner)
        figures[bench] = (read_figures(folder), str(folder))
    cells = [corner]
    for _, bench, name in CROSSING_COLUMNS:
        found, where = figures[bench]
        value = need(found, name, where)
        if name == "code":
            if value != int(value) or not 0 <= value <= 15:
                raise RunError(f"{where}: code = {value} is no trim code")
            cells.append(str(int(value)))
        else:
            cells.append(f"{value:.2f}")
    _, worst, group = headroom(headroom_out, corner)
    cells += [f"{worst:.1f}", group]
    return cells


def crossings_table(out: Path, corners: list[str], headroom_out: Path | None = None) -> str:
    header = ["corner"] + [c for c, _, _ in CROSSING_COLUMNS] + ["worst_headroom_mv", "worst_group"]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for corner in corners:
        lines.append("| " + " | ".join(crossing_row(out, corner, headroom_out or out)) + " |")
    return "\n".join(lines) + "\n"


# reference-current sweep

# aims of the sweep: (least, most); None leaves a side open
IREF_AIMS = {
    "f0_mhz": (19.4, 20.6),
    "q": (4.5, 5.5),
    "gain_db": (-1.5, 1.5),
    "im3_dbc": (None, -36.0),
    "worst_headroom_mv": (30.0, None),
    "pm_bp_deg": (45.0, None),
    "pm_lp_deg": (45.0, None),
    "settle_us": (None, 5.0),
    "ptat_ramp_mv": (50.0, 115.0),
    "ptat_wake_mv": (50.0, 115.0),
}

# the loops, the start-up and the bias generator over the same sweep
IREF_LOOP_COLUMNS = (
    ("pm_bp_deg", "crossing_cmloop", "pm_bp_deg"),
    ("pm_lp_deg", "crossing_cmloop", "pm_lp_deg"),
    ("settle_us", "crossing_startup", "settle_us"),
    ("ptat_ramp_mv", "crossing_bias", "ptat_ramp_mv"),
    ("ptat_wake_mv", "crossing_bias", "ptat_wake_mv"),
)


def swept_corner(corner: str, current: float) -> str:
    """The folder name that signoff sim --at iref_ua=... gives a corner's run."""
    return f"{corner}_iref_ua_{current:.1f}"


def split_currents(text: str) -> list[float]:
    try:
        currents = [float(c) for c in text.split(",") if c.strip()]
    except ValueError:
        raise RunError(f"not a list of currents: {text!r}") from None
    if not currents or not all(math.isfinite(c) and c > 0 for c in currents):
        raise RunError(f"not a list of positive currents: {text!r}")
    return currents


def aim_cell(name: str, value: float) -> str:
    low, high = IREF_AIMS.get(name, (None, None))
    text = str(int(value)) if name == "code" else f"{value:.2f}"
    missed = (low is not None and value < low) or (high is not None and value > high)
    return text + " (missed)" if missed else text


def iref_row(out: Path, headroom_out: Path | None, corner: str, current: float,
             columns=CROSSING_COLUMNS) -> tuple[list[str], int, int]:
    """One row of the sweep: its cells, its failed runs and its missed aims. With no
    headroom folder the row has no headroom cells."""
    run = swept_corner(corner, current)
    cells = [corner, f"{current:g}"]
    failed = missed = 0
    for bench in dict.fromkeys(bench for _, bench, _ in columns):
        try:
            found = read_figures(run_folder(out, bench, run))
        except RunError:
            found = None
        for _, column_bench, name in columns:
            if column_bench != bench:
                continue
            if found is None or name not in found:
                cells.append("failed")
                failed += 1
                continue
            cells.append(aim_cell(name, found[name]))
            missed += cells[-1].endswith("(missed)")
    if headroom_out is None:
        return cells, failed, missed
    try:
        _, worst, group = headroom(headroom_out, run)
        cells += [aim_cell("worst_headroom_mv", worst), group]
        missed += cells[-2].endswith("(missed)")
    except RunError:
        cells += ["failed", ""]
        failed += 1
    return cells, failed, missed


def iref_table(out: Path, corners: list[str], currents: list[float],
               headroom_out: Path | None = None, loops: bool = False) -> tuple[str, int, int]:
    if loops:
        columns, headroom_folder = IREF_LOOP_COLUMNS, None
        header = ["corner", "iref_ua"] + [c for c, _, _ in columns]
    else:
        columns, headroom_folder = CROSSING_COLUMNS, headroom_out or out
        header = (["corner", "iref_ua"] + [c for c, _, _ in columns]
                  + ["worst_headroom_mv", "worst_group"])
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    failed = missed = 0
    for corner in corners:
        for current in currents:
            cells, row_failed, row_missed = iref_row(out, headroom_folder, corner, current, columns)
            lines.append("| " + " | ".join(cells) + " |")
            failed += row_failed
            missed += row_missed
    return "\n".join(lines) + "\n", failed, missed


# mismatch statistics


def sample_stats(out: Path, bench: str, corner: str, figure: str, samples: int,
                 worst: str) -> dict[str, float]:
    values = []
    for n in range(1, samples + 1):
        folder = run_folder(out, bench, f"{corner}_sample_{n}")
        values.append(need(read_figures(folder), figure, str(folder)))
    extra = run_folder(out, bench, f"{corner}_sample_{samples + 1}")
    if extra.exists():
        raise RunError(f"{extra}: more samples than the {samples} asked for")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    pick = max if worst == "max" else min
    return {"samples": len(values), "mean": mean, "sigma": sigma, "worst": pick(values)}


# command line


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=PROG, description=__doc__)
    sub = parser.add_subparsers(dest="kind", required=True)

    p = sub.add_parser("headroom", help="headroom figures of every corner, one column a corner")
    p.add_argument("out", type=Path, help="folder given to signoff sim --out")
    p.add_argument("--corners", required=True)
    p.add_argument("--table", type=Path, help="also write the table here")

    p = sub.add_parser("crossings", help="one row a corner from the ac, im3 and headroom runs")
    p.add_argument("out", type=Path, help="folder given to signoff sim --out")
    p.add_argument("--corners", required=True)
    p.add_argument("--headroom-out", type=Path, help="folder of the headroom runs, if not out")
    p.add_argument("--table", type=Path, help="also write the table here")

    p = sub.add_parser("iref", help="one row a corner and reference current from ac, im3 and headroom")
    p.add_argument("out", type=Path, help="folder given to signoff sim --out")
    p.add_argument("--corners", required=True)
    p.add_argument("--currents", required=True, help="the iref_ua values of the sweep, with commas")
    p.add_argument("--headroom-out", type=Path, help="folder of the headroom runs, if not out")
    p.add_argument("--loops", action="store_true",
                   help="the common-mode loops, start-up and bias runs instead of ac, im3 and headroom")
    p.add_argument("--table", type=Path, help="also write the table here")

    p = sub.add_parser("stats", help="mean, sigma and worst of a figure over mismatch samples")
    p.add_argument("out", type=Path, help="folder given to signoff sim --out")
    p.add_argument("--bench", required=True)
    p.add_argument("--corner", required=True)
    p.add_argument("--figure", required=True)
    p.add_argument("--samples", type=int, required=True)
    p.add_argument("--worst", choices=("max", "min"), required=True,
                   help="which end of the spread is the worse one")

    args = parser.parse_args(argv)
    try:
        if args.kind == "stats":
            if args.samples < 2:
                raise RunError("at least two samples are needed for a sigma")
            stats = sample_stats(args.out, args.bench, args.corner, args.figure,
                                 args.samples, args.worst)
            print(f"samples = {stats['samples']}")
            for key in ("mean", "sigma", "worst"):
                print(f"{args.figure}_{key} = {stats[key]:.4g}")
            return 0
        corners = split_corners(args.corners)
        if args.kind == "iref":
            table, failed, missed = iref_table(args.out, corners, split_currents(args.currents),
                                               args.headroom_out, args.loops)
            if args.table:
                args.table.parent.mkdir(parents=True, exist_ok=True)
                args.table.write_text(table)
            sys.stdout.write(table)
            print(f"{PROG}: {failed} failed runs or figures, {missed} missed aims", file=sys.stderr)
            return 1 if failed else 0
        if args.kind == "headroom":
            table = headroom_table(args.out, corners)
        else:
            table = crossings_table(args.out, corners, args.headroom_out)
    except (RunError, OSError) as err:
        print(f"{PROG}: error: {err}", file=sys.stderr)
        return 1
    if args.table:
        args.table.parent.mkdir(parents=True, exist_ok=True)
        args.table.write_text(table)
    sys.stdout.write(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
