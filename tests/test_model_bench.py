"""Tests of the model bench's own measurements (benches/model.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = CASES / "model" / "typical.params"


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


def test_gain_error_either_side():
    assert bench.gain_error_db(0.72, 0.52) == pytest.approx(0.2)
    assert bench.gain_error_db(0.32, 0.52) == pytest.approx(0.2)
    with pytest.raises(bench.BenchError):
        bench.gain_error_db(float("nan"), 0.52)


def test_error_rejects_a_nonpositive_frequency():
    with pytest.raises(bench.BenchError):
        bench.error_pct(0.0, 20e6)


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

def test_params_file_round_trip(tmp_path):
    p = bench.read_params(TYPICAL)
    path = tmp_path / "model.params"
    bench.write_params(path, p, "the core as its schematic")
    again = bench.read_params(path)
    assert again == p
    lines = [ln.split() for ln in path.read_text().splitlines() if not ln.startswith("#")]
    assert [int(ln[1]) for ln in lines if ln[0] == "node"] == list(range(16))
    assert {ln[0] for ln in lines} == {"corner", "node", *bench.SCALAR_KEYS}


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("gm2_s 130e-6\n", ""), "no gm2_s"),
    (lambda t: t.replace("node 11 ", "# node 11 "), "no node 11"),
    (lambda t: t.replace("node 5 ", "node 4 "), "out of range or given twice"),
    (lambda t: t.replace("gm5_s 33e-6", "gm5_s 33e-6x"), "is not a number"),
    (lambda t: t + "gm3_s 20e-6\n", "unparsed line 'gm3_s 20e-6'"),
    (lambda t: t.replace("node 9 ", "node 9 -"), "capacitance or loss is not positive"),
])
def test_bad_params_file_fails(tmp_path, edit, message):
    path = tmp_path / "bad.params"
    path.write_text(edit(TYPICAL.read_text()))
    with pytest.raises(bench.BenchError, match=message):
        bench.read_params(path)


# the architecture's equations

def test_closed_form_follows_the_architecture():
    p = bench.read_params(TYPICAL)
    f0, q, gain_db = bench.closed_form(p, 7)
    w0 = math.sqrt(p.gm1_s * p.gm2_s / (p.ca_f[7] * p.cb_f[7]))
    assert f0 == pytest.approx(w0 / (2 * math.pi), rel=0.005)
    q0 = w0 * p.ca_f[7] / (p.gbp_s[7] + p.glp_s[7] * p.ca_f[7] / p.cb_f[7])
    phi = -math.radians(p.gm1_phase_deg + p.gm2_phase_deg) * f0 / 20e6
    assert q == pytest.approx(q0 / (1 - q0 * phi), rel=0.01)
    # the architecture's form refers the loss on Cb to Ca, which moves the gain by about 1%
    gd = p.gbp_s[7] + p.glp_s[7] + bench.loop_conductance(p, 7)
    k = p.buffer_gain * p.coupling * p.gm5_s / gd
    assert 10 ** (gain_db / 20) == pytest.approx(k, rel=0.02)


def test_closed_form_peak_is_the_response_peak():
    p = bench.read_params(TYPICAL)
    f0, q, gain_db = bench.closed_form(p, 12)
    freqs = np.geomspace(*bench.sweep_span(f0, q), bench.RESPONSE_POINTS)
    gains = np.array([abs(bench.transfer(p, 12, f)) for f in freqs])
    peak, peak_db, q_swept = bench.response(freqs, gains)
    assert peak == pytest.approx(f0, rel=2e-4)
    assert peak_db == pytest.approx(gain_db, abs=1e-3)
    assert q_swept == pytest.approx(q, rel=2e-3)


def test_a_lagging_loop_raises_q():
    p = bench.read_params(TYPICAL)
    none = bench.Params(**{**p.__dict__, "gm1_phase_deg": 0.0, "gm2_phase_deg": 0.0})
    assert bench.loop_conductance(p, 7) < 0
    assert bench.closed_form(p, 7)[1] > bench.closed_form(none, 7)[1]


# block figures

def y_matrix(ca, cb, gbp, glp, gm1, gm2, phase1_deg, phase2_deg, f=20e6):
    w = 2 * math.pi * f
    return np.array([
        [gbp + 1j * w * ca, gm2 * np.exp(1j * math.radians(phase2_deg))],
        [-gm1 * np.exp(1j * math.radians(phase1_deg)), glp + 1j * w * cb]])


def write_injections(folder, y, code, f=20e6):
    z = np.linalg.inv(y)
    for col, node in enumerate(("bp", "lp")):
        (folder / f"inject_{node}{code}.dat").write_text(
            " frequency vbp vbp vlp vlp\n"
            f" {f:.10e} {z[0, col].real:.10e} {z[0, col].imag:.10e} "
            f"{z[1, col].real:.10e} {z[1, col].imag:.10e}\n")


def test_node_and_loop_figures_from_two_injections(tmp_path):
    y = y_matrix(1.02e-12, 0.94e-12, 24e-6, 3.3e-6, 129.8e-6, 131e-6, -0.34, -0.29)
    write_injections(tmp_path, y, 7)
    got = bench.admittances(tmp_path, 7)
    assert bench.node_figures(got) == pytest.approx((1.02e-12, 0.94e-12, 24e-6, 3.3e-6), rel=1e-6)
    assert bench.loop_figures(got) == pytest.approx((129.8e-6, -0.34, 131e-6, -0.29), rel=1e-6)


def test_injections_at_another_frequency_fail(tmp_path):
    write_injections(tmp_path, y_matrix(1e-12, 1e-12, 24e-6, 3e-6, 130e-6, 130e-6, 0, 0), 3, f=21e6)
    with pytest.raises(bench.BenchError, match="not 2e"):
        bench.admittances(tmp_path, 3)


def write_input(folder, y, gm5, coupling, buffer_gain, stray=0.0):
    vg = coupling * np.exp(0.01j)
    # Gm5 drives the band-pass node alone; stray puts a share of it on the low-pass node
    v = np.linalg.solve(y, [gm5 * vg, stray * gm5 * vg])
    vout = buffer_gain * np.exp(-0.15j) * v[0]
    cols = [1.0 + 0j, vg, v[0], v[1], vout]
    (folder / "input.dat").write_text(
        " frequency vin vin vg vg vbp vbp vlp vlp vout vout\n 2.0000000000e+07 "
        + " ".join(f"{c.real:.10e} {c.imag:.10e}" for c in cols) + "\n")


def test_input_figures(tmp_path):
    y = y_matrix(1.02e-12, 0.94e-12, 24e-6, 3.3e-6, 129.8e-6, 129.8e-6, -0.34, -0.34)
    write_input(tmp_path, y, 33e-6, 0.974, 0.857)
    assert bench.input_figures(tmp_path, y) == pytest.approx((33e-6, 0.974, 0.857), rel=1e-6)


def test_input_run_that_the_admittances_do_not_explain_fails(tmp_path):
    y = y_matrix(1.02e-12, 0.94e-12, 24e-6, 3.3e-6, 129.8e-6, 129.8e-6, -0.34, -0.34)
    write_input(tmp_path, y, 33e-6, 0.974, 0.857, stray=0.05)
    with pytest.raises(bench.BenchError, match="low-pass node"):
        bench.input_figures(tmp_path, y)


@pytest.mark.parametrize("a3", [-0.26, -0.41, 0.6])
def test_cubic_from_slope_recovers_a3(a3):
    v = np.arange(13) * 0.025 - 0.15
    slope = 130e-6 * (1 + 3 * a3 * v ** 2 - 5.0 * v ** 4) + 1e-8 * v
    assert bench.cubic_from_slope(v, slope, "case") == pytest.approx(a3, rel=1e-6)


def test_cubic_from_a_negative_slope_fails():
    v = np.arange(13) * 0.025 - 0.15
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.cubic_from_slope(v, -130e-6 + 0 * v, "case")


def write_offsets(folder, name, columns):
    """offset_NAMEk.dat files for OFFSETS offsets, columns as functions of the offset."""
    for k, v in enumerate(np.arange(bench.OFFSETS) * 0.025 - 0.15):
        values = [f(v) for f in columns.values()]
        (folder / f"offset_{name}{k}.dat").write_text(
            " frequency " + " ".join(f"{n} {n}" for n in columns) + "\n 2.0000000000e+07 "
            + " ".join(f"{x.real:.12e} {x.imag:.12e}" for x in values) + "\n")


def test_cubic_figures_read_every_cell(tmp_path):
    w = 2 * math.pi * 20e6

    def slope(y1, a3):
        return lambda v: y1 * (1 + 3 * a3 * v * v)

    write_offsets(tmp_path, "bp", {
        "ybp": lambda v: slope(24e-6, -0.15)(v) + 1j * w * slope(1e-12, 0.2)(v),
        "ylp": lambda v: -slope(130e-6, -0.26)(v) * np.exp(-0.006j),
        "vout": lambda v: slope(0.857, -0.005)(v) * np.exp(-0.14j)})
    write_offsets(tmp_path, "lp", {
        "ybp": lambda v: slope(130e-6, -0.25)(v) * np.exp(-0.006j),
        "ylp": lambda v: slope(3.3e-6, 1.2)(v) + 1j * w * slope(0.94e-12, 0.1)(v)})
    write_offsets(tmp_path, "gate", {"ybp": lambda v: -slope(33e-6, -0.41)(v) + 0j})
    got = bench.cubic_figures(tmp_path)
    expected = {"damping_a3_per_v2": -0.15, "ca_a3_per_v2": 0.2, "gm1_a3_per_v2": -0.26,
                "buffer_a3_per_v2": -0.005, "gm2_a3_per_v2": -0.25, "lp_loss_a3_per_v2": 1.2,
                "cb_a3_per_v2": 0.1, "gm5_a3_per_v2": -0.41}
    assert got == pytest.approx(expected, rel=1e-6)


# the filter as the benches see it

def test_probe_top_brings_out_the_nodes():
    text = (Path(bench.ROOT) / "spice" / "biquad.spice").read_text()
    top = bench.probe_top(text)
    assert ".include biquad_core.spice" not in top
    lines = top.splitlines()
    head = [ln for ln in lines if ln.startswith(".subckt biquad_probe ")]
    assert head == [".subckt biquad_probe inp inn outp outn trim0 trim1 trim2 trim3 iref pd vdd vss "
                    "bpp bpn lpp lpn gp gn"]
    start = lines.index(next(ln for ln in lines if ln.startswith(".subckt biquad_open_probe ")))
    end = lines.index(".ends biquad_open_probe")
    original = text.splitlines()
    o_start = original.index(next(ln for ln in original if ln.startswith(".subckt biquad_open ")))
    o_end = original.index(".ends biquad_open")
    assert lines[start + 1:end] == original[o_start + 1:o_end]


def test_probe_top_refuses_another_top_level():
    text = (Path(bench.ROOT) / "spice" / "biquad.spice").read_text()
    with pytest.raises(bench.BenchError, match="one instance of biquad_open"):
        bench.probe_top(text.replace(".ends biquad\n", "xextra a b c biquad_open\n.ends biquad\n"))
    with pytest.raises(bench.BenchError, match="include of biquad_core"):
        bench.probe_top(text.replace(".include biquad_core.spice\n", ""))


def test_netlist_source(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt biquad_core bpp bpn\nxgm1 bpp bpn lpp lpn gm_large\n.ends biquad_core\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt biquad_core bpp bpn\nX0 a b c d sg13_lv_nmos w=1u l=0.2u\n.ends\n")
    assert bench.netlist_source(schematic) == "the core as its schematic"
    assert bench.netlist_source(extracted) == "the core extracted"


# the model's own F0 through Icarus, against the filter

def model_figures(tmp_path, scale, code):
    """The model's F0 from its own sweep with Gm1 scaled, and the unscaled closed form's F0."""
    p = bench.read_params(TYPICAL)
    params = tmp_path / f"scaled_{scale}.params"
    bench.write_params(params, p.scaled(gm1_s=scale), "a test case")
    f0, q, _ = bench.closed_form(p, code)
    model = bench.Model(tmp_path, params)
    return model.measure(code, f0, q), f0, q


def test_model_on_its_blocks_agrees(tmp_path):
    (f0_model, _, q_model), f0, q = model_figures(tmp_path, 1.0, 14)
    assert bench.error_pct(f0_model, f0) < 0.05
    assert bench.error_pct(q_model, q) < 0.2


@pytest.mark.parametrize("scale", [1.03 ** 2, 0.97 ** 2])
def test_model_above_or_below_the_filter_fails(tmp_path, scale):
    # F0 goes as the square root of Gm1, so these make the model 3% high and 3% low
    (f0_model, _, _), f0, _ = model_figures(tmp_path, scale, 7)
    error = bench.error_pct(f0_model, f0)
    assert error == pytest.approx(3.0, abs=0.1)
    assert error > 2.0
