"""The filter's xschem symbol, netlisted from a testbench that places it."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "biquad_tb.sch"
SPICE = ROOT / "spice" / "biquad.spice"


def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [w for w in words[2:] if "=" not in w]
    raise AssertionError(f"no .subckt {name} in {path}")


def test_biquad_instance_follows_subckt_ports(tmp_path):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not installed, so the symbol cannot be netlisted"
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    assert rcfile.is_file(), f"no xschemrc at {rcfile} (PDK_ROOT?)"
    (Path.home() / ".xschem").mkdir(exist_ok=True)

    # the testbench finds biquad.sym on the library path, as a user's own testbench would
    p = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
         "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'cells'}",
         "-o", str(tmp_path), str(BENCH)],
        capture_output=True, text=True, cwd=tmp_path, timeout=300)
    netlist = tmp_path / "biquad_tb.spice"
    assert p.returncode == 0, p.stdout + p.stderr
    assert netlist.is_file(), f"xschem wrote no netlist\n{p.stdout}{p.stderr}"

    text = netlist.read_text()
    lines = [line.split() for line in text.splitlines()]
    calls = [w for w in lines if w and w[0].lower().startswith("x") and w[-1].lower() == "biquad"]
    assert len(calls) == 1, text
    # the testbench names each net after the pin it meets
    assert calls[0][1:-1] == subckt_ports(SPICE, "biquad"), text

    included = [Path(w[1]).resolve() for w in lines if len(w) == 2 and w[0].lower() == ".include"]
    assert SPICE.resolve() in included, text
