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
NODE_PAIRS = [("bpp", "bpn"), ("lpp", "lpn")]

# resistor chains whose unnamed midpoints are summed as one net: the CMFB's
# sensing strings from each node to vs, and each load resistor's pieces
CHAINS = [("xcm sense", "rhigh", "bpp", "bpn")]
for _cell in ("xgm1", "xgm2", "xgm3"):
    CHAINS.append((f"{_cell} rload mid", "rppd", f"{_cell}_lbp", f"{_cell}_lbn"))
    CHAINS.append((f"{_cell} rcm mid", "rppd", f"{_cell}_lcp", f"{_cell}_lcn"))

# rows of the twin table
TWIN_ROWS = 8

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim")
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class ReportError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ReportError(f"not a value: {text}")
    try:
        number = float(match.group(1))
    except ValueError:
        raise ReportError(f"not a value: {text}") from None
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


def device_links(devices):
    """Nets joined by a device, through its terminals but not its bulk."""
    neighbours = defaultdict(set)
    for model, nodes in devices:
        terminals = nodes[:2] if model in ("rppd", "rhigh", "cap_cmim") else nodes[:3]
        for a in terminals:
            for b in terminals:
                if a != b:
                    neighbours[a].add(b)
    return neighbours


def owners(devices):
    """Cell of each unnamed net, where the devices around it lead to one cell only."""
    neighbours = device_links(devices)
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

    for p, n in NODE_PAIRS:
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


def twin(net):
    """The other half's name of a differential net, or None for a shared one."""
    for pair in NODE_PAIRS:
        if net in pair:
            return pair[1 - pair.index(net)]
    cell = cell_of(net)
    if cell in TRANSCONDUCTORS:
        local = net[len(cell) + 1:]
        for pair in CELL_PAIRS:
            if local in pair:
                return f"{cell}_{pair[1 - pair.index(local)]}"
    # the arrays' bank plates that the extraction names (b0p, b0n)
    match = re.fullmatch(r"(xc[ab]_b\d+)([pn])", net)
    if match:
        return match.group(1) + ("n" if match.group(2) == "p" else "p")
    return None


def unnamed_groups(devices):
    """Named nets reached from each unnamed net through unnamed nets only.

    Unnamed nets with the same reach are one third net for the twin comparison, as
    all bank plates of one bit and half are, and the mirror image of a group is the
    group that reaches the twins of its nets.
    """
    neighbours = device_links(devices)
    reach = {}
    for net in neighbours:
        if not unnamed(net) or net in reach:
            continue
        component = {net}
        named = set()
        todo = [net]
        while todo:
            for other in neighbours[todo.pop()]:
                if not unnamed(other):
                    named.add(other)
                elif other not in component:
                    component.add(other)
                    todo.append(other)
        for member in component:
            reach[member] = frozenset(named)
    return reach


def group_name(nets):
    return "[" + " ".join(sorted(nets)) + "]"


def twin_differences(caps, devices):
    """For each twin pair and third net, the pair's two couplings to it.

    A shared third net is compared as it stands; a differential one is compared
    mirrored, p to the net against n to its twin, which is what a mirrored drawing
    makes equal. vss is left out, as its share is in the pairs' totals.
    """
    reach = unnamed_groups(devices)

    def unit(net):
        if net in reach:
            return group_name(reach[net])
        return net

    def mirror(name):
        if name.startswith("["):
            nets = name[1:-1].split()
            return group_name(twin(net) or net for net in nets)
        return twin(name) or name

    coupling = defaultdict(float)
    for (a, b), c in caps.items():
        ua, ub = unit(a), unit(b)
        if ua != ub:
            coupling[ua, ub] += c
            coupling[ub, ua] += c
    neighbours = defaultdict(set)
    for a, b in coupling:
        neighbours[a].add(b)

    pairs = []
    for p, n in NODE_PAIRS:
        pairs.append((f"{p}/{n}", p, n))
    for cell in TRANSCONDUCTORS:
        if not any(net.startswith(cell + "_") for net in neighbours):
            continue
        for p, n in CELL_PAIRS:
            pairs.append((f"{cell}_{p}/{n}", f"{cell}_{p}", f"{cell}_{n}"))
    for name, model, p, n in CHAINS:
        nets_p = chain(devices, model, p)
        nets_n = chain(devices, model, n)
        if nets_p and nets_n:
            pairs.append((name, unit(min(nets_p)), unit(min(nets_n))))

    # An unnamed net that no device touches (a resistor's body) carries no signal
    # of its own, and its name gives no way to its mirror image, so it is no third
    # net.
    touched = {net for _, nodes in devices for net in nodes}

    # The same two couplings come up again from the third net's side (bpp/bpn to
    # lpp/lpn is lpp/lpn to bpp/bpn), and are listed once.
    rows = []
    seen = set()
    for name, up, un in pairs:
        for net in (up, un):
            if net not in neighbours:
                raise ReportError(f"net {net} is not in the netlist")
        for third in sorted(neighbours[up] | neighbours[un]):
            other = mirror(third)
            if third == "vss" or {third, other} & {up, un}:
                continue
            if unnamed(third) and third not in touched:
                continue
            key = frozenset((frozenset((up, third)), frozenset((un, other))))
            if key in seen:
                continue
            seen.add(key)
            cp = coupling.get((up, third), 0.0)
            cn = coupling.get((un, other), 0.0)
            label = third if other == third else f"{third}/{other}"
            rows.append((abs(cp - cn), name, label, cp, cn))
    rows.sort(key=lambda row: (-row[0], row[1], row[2]))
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

    # twins against third nets
    rows = twin_differences(caps, devices)
    out.append("")
    if rows:
        difference, name, third = rows[0][:3]
        out.append(f"twin_third_net_max_ff = {difference * 1e15:.2f} ({name} to {third})")
    else:
        out.append("twin_third_net_max_ff = 0 (no third nets)")
    out.append("")
    out.append("| twins | third net | p side (fF) | n side (fF) | difference (fF) |")
    out.append("|---|---|---|---|---|")
    for difference, name, third, cp, cn in rows[:TWIN_ROWS]:
        out.append(f"| {name} | {third} | {cp * 1e15:.2f} | {cn * 1e15:.2f} | {difference * 1e15:.2f} |")
    out.append("")
    out.append("An unnamed net is named in brackets by the named nets that its devices reach;")
    out.append("a third net with a twin is compared p to it and n to its twin (a/b).")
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
