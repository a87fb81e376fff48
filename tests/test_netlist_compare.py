"""Tests of runs/netlist_compare.py on small netlists with known answers."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "runs" / "netlist_compare.py"
CASES = ROOT / "tests" / "cases" / "netlist_compare"


def run(*names):
    paths = [n if isinstance(n, Path) else CASES / n for n in names]
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, cwd=ROOT)


def test_same_netlist():
    p = run("pair.spice", "pair.spice")
    assert p.returncode == 0
    assert "6 devices, the same" in p.stdout
    assert "renamed" not in p.stdout


def test_redrawn_netlist_is_the_same():
    for a, b in (("pair.spice", "pair_redrawn.spice"), ("pair_redrawn.spice", "pair.spice")):
        p = run(a, b)
        assert p.returncode == 0, p.stdout
        assert "6 devices, the same" in p.stdout
        assert "inner nets renamed" in p.stdout


def test_wrong_gate_is_listed():
    for a, b in (("pair.spice", "pair_gate_swapped.spice"), ("pair_gate_swapped.spice", "pair.spice")):
        p = run(a, b)
        assert p.returncode == 1
        assert "2 differences" in p.stdout
        assert "outn inn sp" in p.stdout and "outn inp sp" in p.stdout


def test_changed_strips_are_listed():
    p = run("pair.spice", "pair_one_strip.spice")
    assert p.returncode == 1
    assert "l=1.9e-05" in p.stdout
    assert "l=9.5e-06" in p.stdout


def test_port_order_counts(tmp_path):
    text = (CASES / "pair.spice").read_text().replace(".subckt pair inp inn", ".subckt pair inn inp")
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text)
    p = run("pair.spice", swapped)
    assert p.returncode == 1
    assert "ports inp inn" in p.stdout


def test_size_written_another_way_is_the_same(tmp_path):
    text = (CASES / "pair.spice").read_text().replace("w=32u", "w=32.000u", 1)
    other = tmp_path / "other.spice"
    other.write_text(text)
    assert run("pair.spice", other).returncode == 0
    text = (CASES / "pair.spice").read_text().replace("w=32u", "w=16u", 1)
    other.write_text(text)
    p = run("pair.spice", other)
    assert p.returncode == 1
    assert "w=1.6e-05" in p.stdout


def test_bad_input_fails(tmp_path):
    p = run("pair.spice", "pair_no_ends.spice")
    assert p.returncode == 2
    assert "no .ends" in p.stderr
    p = run("pair.spice", tmp_path / "missing.spice")
    assert p.returncode == 2
    assert "cannot read" in p.stderr
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt pair a b\n.ends\n")
    assert run("pair.spice", empty).returncode == 2
    assert run("pair.spice").returncode == 2
