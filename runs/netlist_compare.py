#!/usr/bin/env python3
"""Device-for-device comparison of two netlists of one cell, instance and inner net names aside."""

import argparse
import hashlib
import re
import sys
from collections import Counter
from pathlib import Path

UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9, "t": 1e12, "a": 1e-18}

# two-terminal parts whose ends may be drawn either way round; the third node is the body
SYMMETRIC = {"rppd", "rhigh", "rsil", "cap_cmim", "cparasitic"}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE value as a float, or the text itself where it is an expression."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[a-zA-Z]*)", text)
    if not match:
        return text
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        value *= 1e6
    elif suffix:
        if suffix[0] not in UNIT:
            return text
        value *= UNIT[suffix[0]]
    return float(f"{value:.6g}")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read(path):
    """The one .subckt of a file: its name, ports and devices as (model, params, nets)."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise NetlistError(f"cannot read {path}: {err}") from err
    name = None
    ports = None
    devices = []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise NetlistError(f"{path}: more than one .subckt")
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            name = words[1]
            ports = [w for w in words[2:] if "=" not in w]
            inside = True
            continue
        if head == ".ends":
            if not inside:
                raise NetlistError(f"{path}: .ends without .subckt")
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("."):
            raise NetlistError(f"{path}: unexpected {words[0]} inside the subcircuit")
        nodes = [w for w in words[1:] if "=" not in w]
        params = [w for w in words[1:] if "=" in w]
        if len(nodes) < 2:
            raise NetlistError(f"{path}: cannot read the device line: {line.strip()}")
        model = nodes.pop().lower()
        values = []
        for p in params:
            key, _, val = p.partition("=")
            if not key or not val:
                raise NetlistError(f"{path}: bad parameter {p} in: {line.strip()}")
            values.append((key.lower(), number(val)))
        devices.append((model, tuple(sorted(values, key=str)), nodes))
    if name is None:
        raise NetlistError(f"{path}: no .subckt")
    if inside:
        raise NetlistError(f"{path}: .subckt {name} has no .ends")
    if not devices:
        raise NetlistError(f"{path}: .subckt {name} holds no device")
    return name, ports, devices


def digest(item):
    return hashlib.sha1(repr(item).encode()).hexdigest()[:16]


def terminals(model, nets):
    """Terminal order as compared: the two ends of a symmetric part are sorted."""
    if model in SYMMETRIC and len(nets) >= 2:
        return tuple(sorted(nets[:2])) + tuple(nets[2:])
    return tuple(nets)


def signatures(ports, devices, rounds):
    """Colour refinement over the nets: a port keeps its name, an inner net is known only by
    the devices on it, so two drawings that name their inner nets differently compare alike."""
    nets = {n for _, _, ns in devices for n in ns}
    colour = {n: ("port", n) if n in ports else ("inner",) for n in nets}
    for _ in range(rounds):
        seen = {n: [] for n in nets}
        for model, params, ns in devices:
            around = tuple(repr(colour[n]) for n in ns)
            if model in SYMMETRIC and len(ns) >= 2:
                around = tuple(sorted(around[:2])) + around[2:]
            for k, n in enumerate(ns):
                seen[n].append((model, params, k if model not in SYMMETRIC or k > 1 else -1, around))
        colour = {n: digest((colour[n], sorted(seen[n], key=repr))) if n not in ports else ("port", n)
                  for n in nets}
    out = Counter()
    for model, params, ns in devices:
        out[(model, params, terminals(model, [repr(colour[n]) for n in ns]))] += 1
    return out, None


def by_name(devices):
    out = Counter()
    for model, params, ns in devices:
        out[(model, params, terminals(model, ns))] += 1
    return out, {key: f"{key[0]} {' '.join(key[2])} " + " ".join(f"{a}={b}" for a, b in key[1])
                 for key in out}


def compare(old_path, new_path):
    """Lines of differences (empty when the two agree), the device count and whether inner
    nets were renamed."""
    old_name, old_ports, old_devices = read(old_path)
    new_name, new_ports, new_devices = read(new_path)
    problems = []
    if old_name != new_name:
        problems.append(f"subcircuit name {old_name} against {new_name}")
    if old_ports != new_ports:
        problems.append(f"ports {' '.join(old_ports)} against {' '.join(new_ports)}")
    old_sig, old_text = by_name(old_devices)
    new_sig, new_text = by_name(new_devices)
    renamed = False
    if old_sig != new_sig:
        old_ref, _ = signatures(old_ports, old_devices, 12)
        new_ref, _ = signatures(new_ports, new_devices, 12)
        renamed = old_ref == new_ref
    if renamed:
        return problems, len(old_devices), True
    for key in sorted(set(old_sig) | set(new_sig), key=repr):
        a, b = old_sig.get(key, 0), new_sig.get(key, 0)
        if a > b:
            problems.append(f"only in {old_path} ({a - b}x): {old_text[key]}")
        elif b > a:
            problems.append(f"only in {new_path} ({b - a}x): {new_text[key]}")
    return problems, len(old_devices), False


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", nargs="+", help="OLD NEW, repeated")
    args = parser.parse_args(argv)
    if len(args.pairs) % 2:
        parser.error("give the netlists in pairs, OLD NEW")
    failed = False
    for old, new in zip(args.pairs[::2], args.pairs[1::2]):
        try:
            problems, count, renamed = compare(old, new)
        except NetlistError as err:
            print(f"error: {err}", file=sys.stderr)
            return 2
        if problems:
            failed = True
            print(f"{new}: {len(problems)} differences from {old}")
            for p in problems:
                print(f"  {p}")
        else:
            note = ", inner nets renamed" if renamed else ""
            print(f"{new}: {count} devices, the same as {old}{note}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
