# Wiring figures of the drawn core from its extracted netlist and its GDS.
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

TRANSCONDUCTORS = ("xgm1", "xgm2", "xgm3")
CELLS = TRANSCONDUCTORS + ("xcm",)

# twins inside each transconductor, p half first
CELL_PAIRS = [("sp", "sn"), ("dn", "dp"), ("ta", "tb"), ("lbp", "lbn"), ("lcp", "lcn")]

# resistor chains whose unnamed midpoints are summed as one net: the CMFB's
# sensing strings from each node to vs, and each load resistor's pieces
CHAINS = [("xcm sense", "rhigh", "bpp", "bpn")]
for _cell in ("xgm1", "xgm2", "xgm3"):
    CHAINS.append((f"{_cell} rload mid", "rppd", f"{_cell}_lbp", f"{_cell}_lbn"))
    CHAINS.append((f"{_cell} rcm mid", "rppd", f"{_cell}_lcp", f"{_cell}_lcn"))

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim")
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class ReportError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ReportError(f"not a value: {text}")
    number = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix:
        if suffix[0] not in UNIT or suffix.startswith("meg"):
            raise ReportError(f"unknown unit in {text}")
        number *= UNIT[suffix[0]]
    return number


def read_netlist(path):
    """Coupling capacitors (F) and devices of the one subcircuit in an extracted netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise ReportError(f"cannot read {path}: {err}") from err
    caps = defaultdict(float)
    devices = []
    inside = False
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("c") and len(words) >= 4:
            a, b = words[1], words[2]
            if a != b:
                caps[tuple(sorted((a, b)))] += value(words[3])
        elif head.startswith("x"):
            model = next((w for w in words if w in MODELS), None)
            if model is not None:
                nodes = words[1:words.index(model)]
                devices.append((model, nodes))
    if not caps:
        raise ReportError(f"no capacitors in a subcircuit of {path}")
    return dict(caps), devices


def totals(caps):
    total = defaultdict(float)
    for (a, b), c in caps.items():
        total[a] += c
        total[b] += c
    return total


def cell_of(net):
    for cell in CELLS:
        if net.startswith(cell + "_"):
            return cell
    return None


def unnamed(net):
    return net.startswith("net_")


def owners(devices):
    """Cell of each unnamed net, where the devices around it lead to one cell only."""
    neighbours = defaultdict(set)
    for model, nodes in devices:
        terminals = nodes[:2] if model in ("rppd", "rhigh", "cap_cmim") else nodes[:3]
        for a in terminals:
            for b in terminals:
                if a != b:
                    neighbours[a].add(b)
    owner = {}
    for net in neighbours:
        if not unnamed(net):
            continue
        seen = {net}
        todo = [net]
        found = set()
        while todo:
            for other in neighbours[todo.pop()]:
                if other in seen:
                    continue
                seen.add(other)
                if unnamed(other):
                    todo.append(other)
                elif cell_of(other):
                    found.add(cell_of(other))
        if len(found) == 1:
            owner[net] = found.pop()
    return owner


def chain(devices, model, start):
    """Unnamed nets reached from start through devices of one resistor model."""
    links = defaultdict(set)
    for kind, nodes in devices:
        if kind == model:
            a, b = nodes[:2]
            links[a].add(b)
            links[b].add(a)
    seen = set()
    todo = [start]
    while todo:
        for other in links[todo.pop()]:
            if unnamed(other) and other not in seen:
                seen.add(other)
                todo.append(other)
    return seen


def pair_rows(caps, devices):
    total = totals(caps)
    rows = []

    def need(net):
        if net not in total:
            raise ReportError(f"net {net} is not in the netlist")
        return total[net]

    for p, n in (("bpp", "bpn"), ("lpp", "lpn")):
        rows.append((f"{p}/{n}", need(p), need(n)))
    for cell in TRANSCONDUCTORS:
        if not any(net.startswith(cell + "_") for net in total):
            continue
        for p, n in CELL_PAIRS:
            rows.append((f"{cell}_{p}/{n}", need(f"{cell}_{p}"), need(f"{cell}_{n}")))
    for name, model, p, n in CHAINS:
        nets_p = chain(devices, model, p)
        nets_n = chain(devices, model, n)
        if not nets_p and not nets_n:
            continue
        if len(nets_p) != len(nets_n):
            raise ReportError(f"{name}: {len(nets_p)} midpoints from {p}, {len(nets_n)} from {n}")
        rows.append((name, sum(total[x] for x in nets_p), sum(total[x] for x in nets_n)))
    return rows


def largest_coupling(caps, devices, cells_a, cells_b=None):
    owner = owners(devices)
    best = None
    for (a, b), c in caps.items():
        ca = cell_of(a) or owner.get(a)
        cb = cell_of(b) or owner.get(b)
        if ca is None or cb is None or ca == cb:
            continue
        if cells_b is None:
            if ca not in cells_a or cb not in cells_a:
                continue
        elif not ((ca in cells_a and cb in cells_b) or (cb in cells_a and ca in cells_b)):
            continue
        if best is None or c > best[2]:
            best = (a, b, c)
    return best


def gds_area(path):
    try:
        import klayout.db as db
    except ImportError as err:
        raise ReportError(f"the area needs KLayout's Python module: {err}") from err
    if not Path(path).is_file():
        raise ReportError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise ReportError(f"cannot read {path}: {err}") from err
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ReportError(f"{path} has {len(tops)} top cells")
    box = tops[0].dbbox()
    return box.width() * box.height(), box.width(), box.height()


def report(netlist, gds):
    caps, devices = read_netlist(netlist)
    out = []
    area, width, height = gds_area(gds)
    out.append(f"area_um2 = {area:.0f}")
    out.append(f"width_um = {width:.2f}")
    out.append(f"height_um = {height:.2f}")
    out.append(f"wiring_ff = {sum(caps.values()) * 1e15:.1f}")

    best = largest_coupling(caps, devices, TRANSCONDUCTORS)
    if best:
        a, b, c = best
        out.append(f"largest_cell_coupling_ff = {c * 1e15:.3f}  ({a} to {b})")
    else:
        out.append("largest_cell_coupling_ff = 0  (no coupling between transconductors)")
    best = largest_coupling(caps, devices, ("xcm",), TRANSCONDUCTORS)
    if best:
        a, b, c = best
        out.append(f"largest_cmfb_coupling_ff = {c * 1e15:.3f}  ({a} to {b})")
    for p in ("bpp", "bpn"):
        for q in ("lpp", "lpn"):
            c = caps.get(tuple(sorted((p, q))), 0.0)
            out.append(f"{p}_{q}_ff = {c * 1e15:.3f}")

    out.append("")
    out.append("| pair | p total (fF) | n total (fF) | mismatch (%) |")
    out.append("|---|---|---|---|")
    worst = 0.0
    for name, cp, cn in pair_rows(caps, devices):
        mean = (cp + cn) / 2
        mismatch = abs(cp - cn) / mean * 100 if mean > 0 else 0.0
        worst = max(worst, mismatch)
        out.append(f"| {name} | {cp * 1e15:.2f} | {cn * 1e15:.2f} | {mismatch:.2f} |")
    out.append("")
    out.append(f"worst_pair_mismatch_pct = {worst:.2f}")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default="build/extracted/biquad_core.spice")
    parser.add_argument("--gds", default="build/layout/biquad_core.gds")
    args = parser.parse_args(argv)
    try:
        text = report(args.netlist, args.gds)
    except ReportError as err:
        print(f"core_report: {err}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
