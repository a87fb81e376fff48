"""Tests of the model bench's own measurements (benches/model.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model as bench  # noqa: E402
from measure import IM3_FREQS, window_spectrum  # noqa: E402


def bandpass(f, f0, q, k):
    return k / np.sqrt(1 + q * q * (f / f0 - f0 / f) ** 2)


# figures from a log

def test_figures_reads_last_value_and_skips_text():
    text = "Note: x = y\nf0_code3 = 2.1e+07\nq = 5\nq = 5.25\nNo. of Data Rows : 601\n"
    found = bench.figures(text)
    assert found == {"f0_code3": 2.1e7, "q": 5.25}


def test_code_table_needs_every_code():
    found = {f"f0_code{c}": 2e7 - c * 5e5 for c in range(16)}
    assert bench.code_table(found, "log")[15] == pytest.approx(1.25e7)
    del found["f0_code9"]
    with pytest.raises(bench.BenchError, match="f0_code9"):
        bench.code_table(found, "log")


def test_code_table_rejects_a_missing_peak():
    found = {f"f0_code{c}": 2e7 for c in range(16)}
    found["f0_code4"] = -1
    with pytest.raises(bench.BenchError, match="code 4"):
        bench.code_table(found, "log")


# codes

def test_best_code_nearest_target():
    table = [25e6 - c * 0.6e6 for c in range(16)]
    assert bench.best_code(table) == 8
    assert bench.best_code(table[::-1]) == 7


def test_best_code_tie_takes_the_lower_code():
    assert bench.best_code([20.5e6, 19.5e6, 18e6]) == 0


@pytest.mark.parametrize("best, far", [(7, 14), (2, 14), (13, 1), (0, 14), (15, 1), (8, 1)])
def test_distant_code(best, far):
    assert bench.distant_code(best) == far


def test_distant_code_is_asymmetric_and_farthest():
    for best in range(16):
        far = bench.distant_code(best)
        assert far != best
        assert format(far, "04b") != format(far, "04b")[::-1]
        others = [c for c in range(16) if c != best and not bench.is_palindrome(c)]
        assert abs(far - best) == max(abs(c - best) for c in others)


# errors

def test_error_model_above_and_below_both_fail():
    filt = 19.66e6
    above = bench.error_pct(filt * 1.03, filt)
    below = bench.error_pct(filt * 0.97, filt)
    assert above == pytest.approx(3.0)
    assert below == pytest.approx(3.0)
    assert above > 2.0 and below > 2.0


def test_compare_takes_the_worse_code_in_both_orders():
    assert bench.compare(20e6, 20.2e6, 15e6, 15.03e6) == pytest.approx((1.0, 0.2, 1.0))
    assert bench.compare(20e6, 20.04e6, 15e6, 15.3e6) == pytest.approx((0.2, 2.0, 2.0))


def test_error_rejects_a_nonpositive_frequency():
    with pytest.raises(bench.BenchError):
        bench.error_pct(0.0, 20e6)


# third-order coefficient

@pytest.mark.parametrize("a3", [-1.7, -2.4])
def test_a3_from_a_cubic_output(a3):
    t = np.arange(0, 2e-6, 0.1e-9)
    a19, a21 = 0.050, 0.046
    h = a19 * np.cos(2 * np.pi * 19e6 * t + 0.4) + a21 * np.cos(2 * np.pi * 21e6 * t - 1.1)
    y = h + a3 * h ** 3
    x = window_spectrum(t, [y], IM3_FREQS)[0]
    got, im3 = bench.a3_from_tones(*x)
    assert got == pytest.approx(a3, rel=0.02)
    expect = 20 * math.log10(0.75 * abs(a3) * max(a19 * a19 * a21, a21 * a21 * a19) / a21)
    # the output's own tones move by about 1% through the cubic
    assert im3 == pytest.approx(expect, abs=0.25)


def test_a3_is_taken_as_compressive():
    t = np.arange(0, 2e-6, 0.1e-9)
    h = 0.05 * np.cos(2 * np.pi * 19e6 * t) + 0.05 * np.cos(2 * np.pi * 21e6 * t)
    x = window_spectrum(t, [h + 2.0 * h ** 3], IM3_FREQS)[0]
    got, _ = bench.a3_from_tones(*x)
    assert got == pytest.approx(-2.0, rel=0.1)


def test_a3_takes_the_larger_product_in_both_orders():
    x19, x21 = 0.001 + 0j, 0.001 + 0j
    unit = 0.75 * 0.001 ** 3
    low, _ = bench.a3_from_tones(2 * unit, x19, x21, 1 * unit)
    high, _ = bench.a3_from_tones(1 * unit, x19, x21, 2 * unit)
    assert low == pytest.approx(-2.0, rel=1e-4)
    assert high == pytest.approx(-2.0, rel=1e-4)


def test_a3_needs_both_tones():
    with pytest.raises(bench.BenchError):
        bench.a3_from_tones(1e-5, 0.05, 0.0, 1e-5)


# the model's peak from its sweep

def sweep_text(freqs, gains, done=True):
    lines = [f"tone {f:.9e} {g:.9e} 0.0" for f, g in zip(freqs, gains)]
    return "\n".join(lines + (["done"] if done else [])) + "\n"


def test_sweep_peak_of_a_bandpass():
    f0 = 19.66e6
    freqs = f0 * np.exp(np.linspace(math.log(0.9), math.log(1.1), 31))
    f, g = bench.parse_sweep(sweep_text(freqs * 1.004, bandpass(freqs * 1.004, f0, 5.2, 1.04)), "t")
    assert bench.sweep_peak(f, g) == pytest.approx(f0, rel=2e-4)


def test_sweep_peak_at_the_edge_fails():
    freqs = np.linspace(10e6, 15e6, 11)
    with pytest.raises(bench.BenchError, match="edge"):
        bench.sweep_peak(freqs, bandpass(freqs, 20e6, 5, 1))


def test_parse_sweep_needs_done():
    with pytest.raises(bench.BenchError, match="finish"):
        bench.parse_sweep(sweep_text([1e7, 2e7, 3e7], [0.1, 1, 0.1], done=False), "t")


def test_parse_sweep_rejects_garbage():
    with pytest.raises(bench.BenchError):
        bench.parse_sweep("tone 1e7 abc 0\ntone 2e7 1 0\ntone 3e7 0.1 0\ndone\n", "t")
    with pytest.raises(bench.BenchError):
        bench.parse_sweep("tone 2e7 1 0\ntone 1e7 0.5 0\ntone 3e7 0.1 0\ndone\n", "t")


# parameter file

def test_params_file_holds_every_code(tmp_path):
    path = tmp_path / "model.params"
    table = [25e6 - c * 0.6e6 for c in range(16)]
    bench.write_params(path, "typical", table, 5.19, 0.36, 1e-5, -1.2, 0.33)
    lines = [ln.split() for ln in path.read_text().splitlines() if not ln.startswith("#")]
    codes = [ln for ln in lines if ln[0] == "f0_code"]
    assert [int(c[1]) for c in codes] == list(range(16))
    assert float(codes[15][2]) == pytest.approx(16e6)
    keys = {ln[0] for ln in lines}
    assert keys == {"corner", "f0_code", "q", "gain_db", "offset_v", "a3_per_v2", "vocm_v"}


# the model's own F0 through Icarus, against a filter table

FILTER_TABLE = [25.87e6, 24.74e6, 23.71e6, 22.76e6, 21.90e6, 21.10e6, 20.35e6, 19.66e6,
                19.00e6, 18.39e6, 17.84e6, 17.31e6, 16.80e6, 16.33e6, 15.89e6, 15.48e6]


def model_error(tmp_path, scale, code):
    params = tmp_path / f"scaled_{scale}.params"
    bench.write_params(params, "typical", [f * scale for f in FILTER_TABLE], 5.19, 0.36,
                       0.0, -2.3, 0.51)
    model = bench.Model(tmp_path, params)
    return bench.error_pct(model.f0(code, FILTER_TABLE[code]), FILTER_TABLE[code])


def test_model_on_the_table_agrees(tmp_path):
    assert model_error(tmp_path, 1.0, 14) < 0.05


@pytest.mark.parametrize("scale", [1.03, 0.97])
def test_model_above_or_below_the_filter_fails(tmp_path, scale):
    error = model_error(tmp_path, scale, 7)
    assert error == pytest.approx(3.0, abs=0.05)
    assert error > 2.0
