"""Tests of benches/extra/noise_parts.py on noise summaries with known answers."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "extra"))
import noise_parts  # noqa: E402


def summary(tmp_path, entries, total=None, extra=""):
    lines = ["frequency = 2.0e+07", "inoise_spectrum = 1.0e-07"]
    if total is not None:
        lines.append(f"onoise_spectrum = {total:.10e}")
    for name, value in entries:
        lines.append(f"{name} = {value:.10e}")
    path = tmp_path / "noise_parts.txt"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


# two cells: gm1's tail carries 3/5 of the power, gm2's load 4/25 and its pair 6/25
PARTS = [
    ("onoise_n.xdut.xf.xgm1.xm3.nsg13_lv_nmos", math.sqrt(0.6)),
    ("onoise_n.xdut.xf.xgm1.xm3.nsg13_lv_nmos_idid", 0.5),
    ("onoise_n.xdut.xf.xcore.xgm2.xm5.nsg13_lv_pmos", math.sqrt(0.16)),
    ("onoise_n.xdut.xf.xcore.xgm2.xr1_0.nr1", math.sqrt(0.24)),
    ("onoise_n.xdut.xf.xcore.xgm2.xr1_0.nr1_body thermal noise", 0.4),
]


def test_known_shares(tmp_path):
    total, devices = noise_parts.read_summary(summary(tmp_path, PARTS, total=1.0))
    cells, covered = noise_parts.shares(total, devices)
    assert covered == pytest.approx(1.0)
    assert cells["xgm1"] == pytest.approx(0.6)
    assert cells["xcore.xgm2"] == pytest.approx(0.4)
    assert "xcore.xgm2.xr1_0" in devices and len(devices) == 3


def test_table_order_both_ways(tmp_path):
    for parts in (PARTS, list(reversed(PARTS))):
        text = noise_parts.table(*noise_parts.read_summary(summary(tmp_path, parts, total=1.0)), 2)
        rows = [line for line in text.splitlines() if line.startswith("| x")]
        assert rows[0] == "| xgm1 | 60.0% |"
        assert rows[1] == "| xcore.xgm2 | 40.0% |"
        assert rows[2] == "| xgm1.xm3 | 60.0% |"
        assert rows[3] == "| xcore.xgm2.xr1_0 | 24.0% |"


def test_total_twice_too_large_fails(tmp_path):
    total, devices = noise_parts.read_summary(summary(tmp_path, PARTS, total=math.sqrt(2)))
    with pytest.raises(noise_parts.NoiseError, match="add up"):
        noise_parts.table(total, devices, 5)


@pytest.mark.parametrize("case", ["missing_total", "garbled", "not_number", "negative", "no_file"])
def test_bad_input_fails(tmp_path, capsys, case):
    if case == "missing_total":
        path = summary(tmp_path, PARTS)
    elif case == "garbled":
        path = summary(tmp_path, PARTS, total=1.0, extra="onoise_n.xdut.xf.xgm1.xm4 3e-8\n")
    elif case == "not_number":
        path = summary(tmp_path, PARTS, total=1.0, extra="onoise_n.xdut.xf.xgm1.xm4.nsg13_lv_nmos = abc\n")
    elif case == "negative":
        path = summary(tmp_path, PARTS + [("onoise_n.xdut.xf.xgm1.xm4.nsg13_lv_nmos", -1.0)], total=1.0)
    else:
        path = tmp_path / "absent.txt"
    assert noise_parts.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err
