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

bench = model_sweep.bench
CASES = ROOT / "tests" / "cases"
TYPICAL = CASES / "model" / "typical.params"
BINS = """bin 1.900000000e+07 1.000000000e-01 1.0e+01
bin 2.100000000e+07 8.000000000e-02 -1.0e+01
bin 1.700000000e+07 4.000000000e-04 -9.0e+01
bin 2.300000000e+07 8.000000000e-04 9.0e+01
done
"""


def ideal(freqs, f0, q, gain_db):
    return np.array([10 ** (gain_db / 20) / math.sqrt(1 + q * q * (f / f0 - f0 / f) ** 2)
                     for f in freqs])


def only(**a3):
    """typical.params with every cubic term zero but those given."""
    p = bench.read_params(TYPICAL)
    names = [k for k in bench.SCALAR_KEYS if k.endswith("a3_per_v2")]
    return bench.Params(**{**p.__dict__, **{k: 0.0 for k in names}, **a3})


# IM3 and slope


def test_im3_is_worse_product_over_weaker_tone():
    # 0.8 mV over the 80 mV tone
    bins = bench.parse_bins(BINS, "case")
    assert bins == pytest.approx([0.1, 0.08, 4e-4, 8e-4])
    assert bench.im3_dbc(*bins) == pytest.approx(-40.0)


def test_empty_bin_fails():
    with pytest.raises(bench.BenchError, match="empty"):
        bench.im3_dbc(0.1, 0.08, 0.0, 0.0)


def test_slope_of_third_order():
    # products rising 3 dB and tones 1 dB for every dB of level
    assert model_sweep.slope(25, -70.0, 50, -70.0 + 40 * math.log10(2)) == pytest.approx(2.0)
    assert model_sweep.slope(100, -50.0, 200, -50.0 + 20 * math.log10(2)) == pytest.approx(1.0)


def test_closed_form_of_the_buffer_alone():
    # the buffer's cubic acts on the band-pass node's tones at the output
    p = only(buffer_a3_per_v2=-1.0)
    level = 0.02
    v1 = [abs(bench.transfer(p, 8, f)) / p.buffer_gain * level / 2 for f in (19e6, 21e6)]
    tones = [p.buffer_gain * v for v in v1]
    low = p.buffer_gain * 0.75 * v1[0] ** 2 * v1[1]
    high = p.buffer_gain * 0.75 * v1[1] ** 2 * v1[0]
    assert model_sweep.closed_form_im3(p, 8, level) == pytest.approx(
        20 * math.log10(max(low, high) / min(tones)), abs=1e-9)


def test_closed_form_of_gm5_alone():
    # Gm5's product at its gates passes the filter at 17 MHz like a tone there
    p = only(gm5_a3_per_v2=-0.4)
    amp = 0.01
    gate = p.coupling * amp
    product = abs(bench.transfer(p, 8, 17e6)) * 0.4 * 0.75 * gate ** 3 / p.coupling
    assert abs(model_sweep.product(p, 8, 19e6, 21e6, amp)) == pytest.approx(product, rel=1e-9)


def test_closed_form_rises_two_db_a_db():
    p = bench.read_params(TYPICAL)
    a = model_sweep.closed_form_im3(p, 8, 0.02)
    b = model_sweep.closed_form_im3(p, 8, 0.04)
    assert model_sweep.slope(0.02, a, 0.04, b) == pytest.approx(2.0, abs=1e-9)


def test_compressive_terms_in_the_loop_add():
    # Gm1 and Gm2 drive the same loop, so their products add rather than cancel
    one = abs(model_sweep.product(only(gm1_a3_per_v2=-0.26), 8, 19e6, 21e6, 0.05))
    two = abs(model_sweep.product(only(gm1_a3_per_v2=-0.26, gm2_a3_per_v2=-0.26), 8, 19e6, 21e6, 0.05))
    assert two > one


def test_sweep_compression():
    p = only(buffer_a3_per_v2=-1.0)
    amp = abs(bench.transfer(p, 8, bench.closed_form(p, 8)[0])) / p.buffer_gain * bench.SWEEP_AMP_V
    assert model_sweep.sweep_compression_db(p, 8) == pytest.approx(20 * math.log10(1 - 0.75 * amp ** 2))


def test_level_at_limit_returns_to_limit():
    p = bench.read_params(TYPICAL)
    level = model_sweep.level_for_im3(p, 8, -36.0)
    assert model_sweep.closed_form_im3(p, 8, level) == pytest.approx(-36.0, abs=1e-9)


def test_no_cubic_term_gives_no_product():
    with pytest.raises(bench.BenchError, match="empty"):
        model_sweep.level_for_im3(only(), 8, -36.0)


# response


def test_response_of_band_pass_off_grid_centre():
    fstart, fstop = bench.sweep_span(20e6, 5.0)
    freqs = np.geomspace(fstart, fstop, bench.RESPONSE_POINTS)
    f0, gain_db, q = bench.response(freqs, ideal(freqs, 20.4e6, 5.6, 0.3))
    assert f0 == pytest.approx(20.4e6, rel=2e-5)
    assert gain_db == pytest.approx(0.3, abs=1e-3)
    assert q == pytest.approx(5.6, rel=1e-3)


def test_response_on_grid_centre():
    fstart, fstop = bench.sweep_span(18e6, 4.8)
    freqs = np.geomspace(fstart, fstop, bench.RESPONSE_POINTS)
    f0, gain_db, q = bench.response(freqs, ideal(freqs, 18e6, 4.8, -0.5))
    assert f0 == pytest.approx(18e6, rel=1e-9)
    assert gain_db == pytest.approx(-0.5, abs=1e-9)
    assert q == pytest.approx(4.8, rel=1e-6)


def test_peak_outside_sweep_fails():
    fstart, fstop = bench.sweep_span(20e6, 5.0)
    freqs = np.geomspace(fstart, fstop, bench.RESPONSE_POINTS)
    with pytest.raises(bench.BenchError, match="edge"):
        bench.response(freqs, ideal(freqs, 30e6, 5.0, 0.0))


def test_edge_outside_sweep_fails():
    fstart, fstop = bench.sweep_span(20e6, 5.0)
    freqs = np.geomspace(fstart, fstop, bench.RESPONSE_POINTS)
    with pytest.raises(bench.BenchError, match="outside the sweep"):
        bench.response(freqs, ideal(freqs, 20e6, 1.5, 0.0))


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
    with pytest.raises(bench.BenchError, match=message):
        bench.parse_bins(text, "case")


# parameter files


def test_parameter_file_read():
    p = bench.read_params(TYPICAL)
    assert p.corner == "typical"
    assert bench.best_code([bench.closed_form(p, c)[0] for c in range(16)]) == 8
    assert (p.gm1_s, p.ca_f[7], p.glp_s[15], p.gm5_a3_per_v2) == (130e-6, 1.0562e-12, 3.445e-6, -0.41)


@pytest.mark.parametrize("path, message", [
    (CASES / "model_sweep" / "garbled.params", r"garbled.params:35: unparsed line 'node 1.1294e-12"),
    (CASES / "model_sweep" / "no_such.params", "no_such.params: missing"),
])
def test_bad_parameter_file_fails(path, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_params(path)


def test_missing_corner_fails(tmp_path, capsys):
    folder = tmp_path / "signoff"
    (folder / "spec" / "model" / "typical").mkdir(parents=True)
    (folder / "spec" / "model" / "typical" / "model.params").write_text(
        (CASES / "model" / "typical.params").read_text())
    status = model_sweep.main([str(folder), "--corners", "typical,slow_cold", "--out", str(tmp_path / "out")])
    assert status != 0
    assert "slow_cold/model.params" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_parameter_file_of_another_corner_fails(tmp_path):
    folder = tmp_path / "signoff"
    (folder / "spec" / "model" / "slow_cold").mkdir(parents=True)
    (folder / "spec" / "model" / "slow_cold" / "model.params").write_text(TYPICAL.read_text())
    with pytest.raises(SweepError, match="corner typical, expected slow_cold"):
        model_sweep.run_corner(folder, "slow_cold", tmp_path / "out")


def test_node_charge_term_is_the_damping_term_turned_by_s():
    # a charge term C a3 v^3 injects s C a3 v^3, a quarter turn from a conductance's
    p = bench.read_params(TYPICAL)
    w3 = 2 * math.pi * 17e6
    k = 0.2
    charge = model_sweep.product(only(ca_a3_per_v2=k), 8, 19e6, 21e6, 0.05)
    damping = model_sweep.product(only(damping_a3_per_v2=w3 * p.ca_f[8] * k / p.gbp_s[8]), 8, 19e6, 21e6, 0.05)
    assert charge == pytest.approx(1j * damping, rel=1e-9)


def test_compressed_closed_form_of_the_buffer_alone():
    # the old output-cubic form: tones squeezed by (3/4) a3 (A1^2 + 2 A2^2), products not
    p = only(buffer_a3_per_v2=-1.0)
    level = 0.2
    a = [abs(bench.transfer(p, 8, f)) / p.buffer_gain * level / 2 for f in (19e6, 21e6)]
    tones = [p.buffer_gain * a[0] * (1 - 0.75 * (a[0] ** 2 + 2 * a[1] ** 2)),
             p.buffer_gain * a[1] * (1 - 0.75 * (a[1] ** 2 + 2 * a[0] ** 2))]
    worse = p.buffer_gain * 0.75 * max(a[0] ** 2 * a[1], a[1] ** 2 * a[0])
    assert model_sweep.closed_form_im3(p, 8, level, compressed=True) == pytest.approx(
        20 * math.log10(worse / min(tones)), abs=1e-9)


def test_compression_in_the_loop_lowers_the_products():
    p = bench.read_params(TYPICAL)
    first = abs(model_sweep.product(p, 8, 19e6, 21e6, 0.1))
    squeezed = abs(model_sweep.product(p, 8, 19e6, 21e6, 0.1, compressed=True))
    assert squeezed < first
