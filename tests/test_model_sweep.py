"""Tests of runs/model_sweep.py on inputs with known answers, without Icarus runs."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))
import model_sweep  # noqa: E402
from model_sweep import SweepError  # noqa: E402

CASES = ROOT / "tests" / "cases"
BINS = """bin 1.900000000e+07 1.000000000e-01 1.0e+01
bin 2.100000000e+07 8.000000000e-02 -1.0e+01
bin 1.700000000e+07 4.000000000e-04 -9.0e+01
bin 2.300000000e+07 8.000000000e-04 9.0e+01
done
"""


def ideal(freqs, f0, q, gain_db):
    return np.array([model_sweep.bandpass_gain(f, f0, q, gain_db) for f in freqs])


# IM3 and slope


def test_im3_is_worse_product_over_weaker_tone():
    # 0.8 mV over the 80 mV tone
    bins = model_sweep.parse_bins(BINS, "case")
    assert bins == pytest.approx([0.1, 0.08, 4e-4, 8e-4])
    assert model_sweep.im3_dbc(*bins) == pytest.approx(-40.0)


def test_empty_bin_fails():
    with pytest.raises(SweepError, match="empty"):
        model_sweep.im3_dbc(0.1, 0.08, 0.0, 0.0)


def test_slope_of_third_order():
    # products rising 3 dB and tones 1 dB for every dB of level
    assert model_sweep.slope(25, -70.0, 50, -70.0 + 40 * math.log10(2)) == pytest.approx(2.0)
    assert model_sweep.slope(100, -50.0, 200, -50.0 + 20 * math.log10(2)) == pytest.approx(1.0)


def test_closed_form_at_small_level():
    # a3 = -1 /V^2 and unity gains: 20 mV pp gives 10 mV tones, products of
    # 0.75e-6 V and output tones compressed by 0.75 * 3e-4
    im3 = model_sweep.closed_form_im3(-1.0, 1.0, 1.0, 0.02)
    assert im3 == pytest.approx(-82.49682, abs=1e-4)


def test_sweep_compression():
    # a3 = -1 /V^2 at unity gain: the 10 mV tone loses 0.75e-4
    params = model_sweep.Params("typical", [20e6] * 16, 5.0, 0.0, 0.0, -1.0, 0.5)
    assert model_sweep.sweep_compression_db(params) == pytest.approx(20 * math.log10(1 - 0.75e-4))


def test_level_at_limit():
    # r = 10^(-36/20), s = r / (0.75 (1 + 3 r)), level = 2 sqrt(s)
    assert model_sweep.level_for_im3(-1.0, 1.0, 1.0, -36.0) == pytest.approx(0.2840617, rel=1e-6)


@pytest.mark.parametrize("a3, gain1, gain2", [(-1.5, 0.93, 0.91), (-0.4, 0.8, 1.1), (0.7, 1.0, 0.9)])
def test_level_at_limit_returns_to_limit(a3, gain1, gain2):
    level = model_sweep.level_for_im3(a3, gain1, gain2, -36.0)
    assert model_sweep.closed_form_im3(a3, gain1, gain2, level) == pytest.approx(-36.0, abs=1e-9)


def test_expansion_that_never_reaches_level_fails():
    with pytest.raises(SweepError, match="never reaches"):
        model_sweep.level_for_im3(1.0, 1.0, 1.0, 0.0)


# response


def test_response_of_band_pass_off_grid_centre():
    fstart, fstop = model_sweep.sweep_span(20e6, 5.0)
    freqs = np.geomspace(fstart, fstop, model_sweep.SWEEP_POINTS)
    f0, gain_db, q = model_sweep.response(freqs, ideal(freqs, 20.4e6, 5.6, 0.3))
    assert f0 == pytest.approx(20.4e6, rel=2e-5)
    assert gain_db == pytest.approx(0.3, abs=1e-3)
    assert q == pytest.approx(5.6, rel=1e-3)


def test_response_on_grid_centre():
    fstart, fstop = model_sweep.sweep_span(18e6, 4.8)
    freqs = np.geomspace(fstart, fstop, model_sweep.SWEEP_POINTS)
    f0, gain_db, q = model_sweep.response(freqs, ideal(freqs, 18e6, 4.8, -0.5))
    assert f0 == pytest.approx(18e6, rel=1e-9)
    assert gain_db == pytest.approx(-0.5, abs=1e-9)
    assert q == pytest.approx(4.8, rel=1e-6)


def test_peak_outside_sweep_fails():
    fstart, fstop = model_sweep.sweep_span(20e6, 5.0)
    freqs = np.geomspace(fstart, fstop, model_sweep.SWEEP_POINTS)
    with pytest.raises(SweepError, match="edge"):
        model_sweep.response(freqs, ideal(freqs, 30e6, 5.0, 0.0))


def test_edge_outside_sweep_fails():
    fstart, fstop = model_sweep.sweep_span(20e6, 5.0)
    freqs = np.geomspace(fstart, fstop, model_sweep.SWEEP_POINTS)
    with pytest.raises(SweepError, match="outside the sweep"):
        model_sweep.response(freqs, ideal(freqs, 20e6, 1.5, 0.0))


# garbled runs


@pytest.mark.parametrize("text, message", [
    (BINS.replace("done\n", ""), "did not finish"),
    (BINS.replace("bin 2.3", "bin 2.4"), r"expected 2.3e\+07 Hz"),
    (BINS.replace("8.000000000e-04", "8.0e-04x"), "is not a number"),
    (BINS.replace("bin 1.7", "bim 1.7"), "unparsed line"),
    ("VCD warning\n" + BINS, "5 lines before 'done'"),
    ("", "did not finish"),
])
def test_garbled_bins_fail(text, message):
    with pytest.raises(SweepError, match=message):
        model_sweep.parse_bins(text, "case")


# parameter files


def test_parameter_file_read():
    p = model_sweep.read_params(CASES / "model" / "typical.params")
    assert p.corner == "typical"
    assert model_sweep.bench.best_code(p.table) == 7
    assert (p.table[7], p.q, p.gain_db, p.a3_per_v2) == (1.9929e7, 5.2, 0.36, -1.5)


@pytest.mark.parametrize("path, message", [
    (CASES / "model_sweep" / "garbled.params", r"garbled.params:14: unparsed line 'f0_code 1.8774e\+07'"),
    (CASES / "model_sweep" / "no_such.params", "no_such.params: missing"),
])
def test_bad_parameter_file_fails(path, message):
    with pytest.raises(SweepError, match=message):
        model_sweep.read_params(path)


def test_missing_corner_fails(tmp_path, capsys):
    folder = tmp_path / "signoff"
    (folder / "spec" / "model" / "typical").mkdir(parents=True)
    (folder / "spec" / "model" / "typical" / "model.params").write_text(
        (CASES / "model" / "typical.params").read_text())
    status = model_sweep.main([str(folder), "--corners", "typical,slow_cold", "--out", str(tmp_path / "out")])
    assert status != 0
    assert "slow_cold/model.params" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
