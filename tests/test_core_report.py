"""Tests of layout/core_report.py on small extracted netlists with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "core_report.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import core_report  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.fixture
def gds(tmp_path):
    """A block of 20 um by 10 um."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("biquad_core")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 20000, 10000))
    path = tmp_path / "block.gds"
    layout.write(str(path))
    return path


def figures(text):
    out = {}
    for line in text.splitlines():
        if " = " in line:
            name, rest = line.split(" = ", 1)
            out[name] = rest
    return out


def pairs(text):
    out = {}
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) == 4 and cells[0] not in ("pair", "---"):
            out[cells[0]] = tuple(float(c) for c in cells[1:])
    return out


def test_known_answer(gds):
    result = run(CASES / "core_report.spice", "--gds", gds)
    assert result.returncode == 0, result.stderr
    fig = figures(result.stdout)
    assert float(fig["area_um2"]) == pytest.approx(200)
    assert float(fig["wiring_ff"]) == pytest.approx(430.3)
    # net_c lies between Gm3's two strips, so it is Gm3's
    assert fig["largest_cell_coupling_ff"].startswith("1.500")
    assert "net_c to xgm2_ta" in fig["largest_cell_coupling_ff"]
    assert float(fig["bpp_lpp_ff"]) == pytest.approx(2.0)
    rows = pairs(result.stdout)
    assert rows["bpp/bpn"] == pytest.approx((102.0, 99.0, 2.99), abs=0.01)
    assert rows["xgm2_dn/dp"] == pytest.approx((10.0, 11.0, 9.52), abs=0.01)
    assert rows["xgm2_ta/tb"] == pytest.approx((9.5, 8.0, 17.14), abs=0.01)
    assert rows["xcm sense"] == pytest.approx((3.0, 3.3, 9.52), abs=0.01)
    assert float(fig["worst_pair_mismatch_pct"]) == pytest.approx(17.14, abs=0.01)


def test_swapped_pair(gds):
    known = pairs(run(CASES / "core_report.spice", "--gds", gds).stdout)
    swapped = pairs(run(CASES / "core_report_swapped.spice", "--gds", gds).stdout)
    p, n, mismatch = known["xgm2_dn/dp"]
    assert swapped["xgm2_dn/dp"] == pytest.approx((n, p, mismatch))
    for name, row in known.items():
        if name != "xgm2_dn/dp":
            assert swapped[name] == pytest.approx(row)


def test_missing_netlist(tmp_path, gds):
    result = run(tmp_path / "none.spice", "--gds", gds)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_unreadable_netlist(tmp_path, gds):
    path = tmp_path / "empty.spice"
    path.write_text("* no subcircuit here\n")
    result = run(path, "--gds", gds)
    assert result.returncode != 0
    assert "no capacitors" in result.stderr


def test_missing_gds(tmp_path):
    result = run(CASES / "core_report.spice", "--gds", tmp_path / "none.gds")
    assert result.returncode != 0
    assert "no GDS" in result.stderr


def test_missing_twin_fails():
    caps = {("bpp", "vss"): 1e-15, ("bpn", "vss"): 1e-15, ("lpp", "vss"): 1e-15,
            ("lpn", "vss"): 1e-15, ("xgm2_sp", "vss"): 1e-15}
    with pytest.raises(core_report.ReportError, match="xgm2_sn"):
        core_report.pair_rows(caps, [])


def twin_rows(text):
    out = []
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) == 5 and cells[0] not in ("twins", "---"):
            out.append((cells[0], cells[1], *(float(c) for c in cells[2:])))
    return out


def test_twin_known_answer(gds):
    result = run(CASES / "core_report_twins.spice", "--gds", gds)
    assert result.returncode == 0, result.stderr
    fig = figures(result.stdout)
    assert fig["twin_third_net_max_ff"] == "0.30 (bpp/bpn to trim0)"
    rows = twin_rows(result.stdout)
    assert rows[0] == ("bpp/bpn", "trim0", 1.2, 0.9, 0.3)
    assert rows[1] == ("xgm2_dn/dp", "trim1", 0.25, 0.05, 0.2)
    # the bank plates behind each node's switch are one net each, compared mirrored
    assert rows[2] == ("lpp/lpn", "[bpp trim1 vss]/[bpn trim1 vss]", 0.35, 0.2, 0.15)
    # a twin third net is compared p to p and n to n
    assert ("bpp/bpn", "lpp/lpn", 2.0, 2.1, 0.1) in rows
    names = {row[1] for row in rows}
    # vss (3 fF apart) and the floating net_f (0.8 fF on bpp only) are left out
    assert "vss" not in names
    assert "net_f" not in names


def test_twin_either_side(gds):
    known = run(CASES / "core_report_twins.spice", "--gds", gds)
    swapped = run(CASES / "core_report_twins_swapped.spice", "--gds", gds)
    assert swapped.returncode == 0, swapped.stderr
    assert figures(swapped.stdout)["twin_third_net_max_ff"] == figures(known.stdout)["twin_third_net_max_ff"]
    assert twin_rows(swapped.stdout)[0] == ("bpp/bpn", "trim0", 0.9, 1.2, 0.3)


def test_garbled_netlist(gds):
    result = run(CASES / "core_report_garbled.spice", "--gds", gds)
    assert result.returncode != 0
    assert "not a value: 0.5.0f" in result.stderr
    assert result.stdout == ""


def test_twin_missing_net_fails():
    caps = {("bpp", "vss"): 1e-15, ("lpp", "vss"): 1e-15, ("lpn", "vss"): 1e-15,
            ("bpp", "trim0"): 1e-15}
    with pytest.raises(core_report.ReportError, match="bpn"):
        core_report.twin_differences(caps, [])
