"""Tests of benches/measure.py on signals with known answers."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

US = 1e-6
TWO_PI = 2 * math.pi


# --------------------------------------------------------------------------
# helpers


def run(kind, d, *args, env=None):
    cmd = [sys.executable, str(SCRIPT), kind]
    if d is not None:
        cmd += ["--dir", str(d)]
    return subprocess.run(cmd + list(args), capture_output=True, text=True, env=env, cwd=ROOT)


def figures(proc):
    out = {}
    for line in proc.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, f"not a figure line: {line!r}"
        out[name] = float(value)
    return out


def ok(kind, d, *args):
    p = run(kind, d, *args)
    assert p.returncode == 0, p.stderr
    return figures(p)


def fails(kind, d, *args, env=None):
    p = run(kind, d, *args, env=env)
    assert p.returncode != 0
    assert p.stdout == "", "no figure may be printed"
    assert "error" in p.stderr
    return p.stderr


def write_real(path, names, cols):
    """A wrdata file as ngspice writes it for real vectors."""
    data = np.column_stack(cols)
    with open(path, "w") as f:
        f.write(" " + " ".join(f"{n:<15s}" for n in names) + "\n")
        for row in data:
            f.write(" " + " ".join(f"{x: .12e}" for x in row) + "\n")


def write_complex(path, scale, vectors):
    """A wrdata file as ngspice 45 writes it: a complex vector's name over both columns."""
    names = ["frequency"]
    cols = [scale]
    for n, v in vectors.items():
        names += [n, n]
        cols += [v.real, v.imag]
    write_real(path, names, cols)


def nonuniform_time(t_end, seed, hmin=0.03e-9, hmax=0.3e-9, extra=()):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(hmin, hmax, int(t_end / hmin) + 2))))
    t = t[t < t_end]
    return np.unique(np.concatenate((t, [t_end], extra)))


def sine(t, a, f, ph=0.0):
    return a * np.sin(TWO_PI * f * t + ph)


# --------------------------------------------------------------------------
# wrdata reader


def test_reader_matches_ngspice_complex_layout():
    f = measure.read_wrdata(CASES / "cmloop_toy" / "cmloop_0.dat", "frequency")
    assert f.scale[0] == pytest.approx(1e3)
    vx = f.complex("VX_BP")
    assert vx.shape == f.scale.shape and np.iscomplexobj(vx)
    assert not np.allclose(vx.imag, 0)
    with pytest.raises(measure.MeasureError, match="missing column"):
        f.complex("vz_bp")


def test_reader_one_name_per_complex_vector(tmp_path):
    fr = np.array([1.0, 10.0, 100.0])
    a, b = fr * (1 + 2j), fr * (3 - 1j)
    cols = [fr, a.real, a.imag, b.real, b.imag]
    write_real(tmp_path / "x.dat", ["frequency", "a", "b"], cols)
    f = measure.read_wrdata(tmp_path / "x.dat", "frequency")
    assert np.allclose(f.complex("a"), a) and np.allclose(f.complex("b"), b)
    write_real(tmp_path / "y.dat", ["frequency", "a", "b"], cols[:4])
    with pytest.raises(measure.MeasureError, match="numeric columns"):
        measure.read_wrdata(tmp_path / "y.dat", "frequency")


def test_reader_real_and_mixed(tmp_path):
    t = np.linspace(0, 1, 5)
    write_real(tmp_path / "t.dat", ["time", "a", "b"], [t, 2 * t, 3 * t])
    f = measure.read_wrdata(tmp_path / "t.dat", "time")
    assert np.allclose(f.real("b"), 3 * t)
    with pytest.raises(measure.MeasureError, match="expected a complex"):
        f.complex("a")
    # ngspice writes a real vector of an AC plot as one column beside complex ones
    write_real(tmp_path / "m.dat", ["frequency", "m", "z", "z"], [t + 1, t, t, -t])
    f = measure.read_wrdata(tmp_path / "m.dat", "frequency")
    assert np.allclose(f.real("m"), t) and np.allclose(f.complex("z"), t - 1j * t)
    with pytest.raises(measure.MeasureError, match="expected a real"):
        f.real("z")
    # without wr_singlescale ngspice repeats the scale
    write_real(tmp_path / "s.dat", ["time", "a", "time", "b"], [t, t, t, t])
    with pytest.raises(measure.MeasureError, match="wr_singlescale"):
        measure.read_wrdata(tmp_path / "s.dat", "time")


# --------------------------------------------------------------------------
# tone


def tone_file(d, g20, g40, t_end=1.5 * US, seed=1):
    t = nonuniform_time(t_end, seed)
    vin = sine(t, 0.1, 20e6, 0.3) + sine(t, 0.04, 40e6, 1.1) + 0.2
    vout = (sine(t, 0.1 * g20, 20e6, -0.5) + sine(t, 0.04 * g40, 40e6, 2.0)
            + sine(t, 0.003, 60e6) + sine(t, 0.005, 83.3e6) + 0.01)   # the last, off the grid
    # start-up junk that lies wholly before the last 1.0 us
    early = t < t_end - 1.05 * US
    vout[early] += 0.5 * np.sin(TWO_PI * 31.7e6 * t[early])
    vin[early] += 0.3
    write_real(d / "tone.dat", ["time", "vin", "vout"], [t, vin, vout])


@pytest.mark.parametrize("g20,g40", [(0.9, 0.12), (2.0, 0.5)])
def test_tone_gain_and_rejection(tmp_path, g20, g40):
    tone_file(tmp_path, g20, g40)
    fig = ok("tone", tmp_path)
    assert fig["gain_db"] == pytest.approx(20 * math.log10(g20), abs=0.005)
    assert fig["reject_db"] == pytest.approx(20 * math.log10(g20 / g40), abs=0.005)


def test_tone_from_ngspice(tmp_path):
    # ngspice is a tool this project needs, so its absence fails here
    assert shutil.which("ngspice"), "ngspice not found"
    subprocess.run(["ngspice", "-b", str(CASES / "tone_rc.sp")], cwd=tmp_path,
                   capture_output=True, check=True, timeout=120)
    fig = ok("tone", tmp_path)
    assert fig["gain_db"] == pytest.approx(-10 * math.log10(2), abs=0.01)
    assert fig["reject_db"] == pytest.approx(10 * math.log10(5 / 2), abs=0.01)


# --------------------------------------------------------------------------
# im3


@pytest.mark.parametrize("a19,a21,dbc17,dbc23,want", [
    (0.05, 0.04, -50.0, -40.0, -40.0),   # weaker fundamental at 21, worse product at 23
    (0.04, 0.05, -40.0, -50.0, -40.0),   # and the other way round
    (0.05, 0.04, -50.0, -56.0, -50.0),
    (0.04, 0.05, -58.0, -50.0, -50.0),
])
def test_im3(tmp_path, a19, a21, dbc17, dbc23, want):
    a1 = min(a19, a21)
    t = nonuniform_time(1.3 * US, seed=2)
    v = (sine(t, a19, 19e6, 0.2) + sine(t, a21, 21e6, 1.3)
         + sine(t, a1 * 10 ** (dbc17 / 20), 17e6, 0.7) + sine(t, a1 * 10 ** (dbc23 / 20), 23e6, 2.9)
         + sine(t, 0.002, 2e6) + sine(t, 0.003, 40e6) + 0.004
         + sine(t, 0.01, 60.3e6))   # off the grid: leaks without the Hann window
    write_real(tmp_path / "im3.dat", ["time", "vout"], [t, v])
    fig = ok("im3", tmp_path)
    assert fig["im3_dbc"] == pytest.approx(want, abs=0.02)
    assert fig["a1_mv"] == pytest.approx(a1 * 1e3, rel=1e-3)


# --------------------------------------------------------------------------
# cmloop

A0 = 1000.0
P1 = TWO_PI * 10e3


def analytic(p2):
    """T = A0/((1+s/p1)(1+s/p2)): (phase margin deg, unity-gain frequency Hz)."""
    a, b = P1 ** 2, p2 ** 2
    k1 = 1 / a + 1 / b
    x = (-k1 + math.sqrt(k1 ** 2 - 4 * (1 - A0 ** 2) / (a * b))) / (2 / (a * b))
    wc = math.sqrt(x)
    return 180 - math.degrees(math.atan(wc / P1) + math.atan(wc / p2)), wc / TWO_PI


def injections(freq, p2):
    """The four injection quantities of a loop with gain T, broken between a
    finite load (x) and driving (y) admittance with some reverse transmission.

    With Y the network's admittance matrix at (x, y), T = (Y21-Y12)/(Y11+2*Y12+Y22).
    """
    s = 2j * np.pi * freq
    t = A0 / ((1 + s / P1) * (1 + s / p2))
    y11 = 1 / 8e3 + s * 1.5e-12     # load: 8 kOhm || 1.5 pF
    y22 = 1 / 3e3 + s * 0.4e-12     # driver: 3 kOhm || 0.4 pF
    y12 = -2e-6 - s * 0.05e-12      # reverse transmission
    y21 = t * (y11 + 2 * y12 + y22) + y12
    sy = y11 + y12 + y21 + y22
    vx, vy = (y12 + y22) / sy, -(y11 + y21) / sy      # voltage run, vx - vy = 1
    ix, iy = (y11 + y12) / sy, -(y21 + y22) / sy      # current run, 1 A into the junction
    return t, {"vx": vx, "vy": vy, "ix": ix, "iy": iy}


FREQ = np.logspace(0, 10, 401)   # 40 points a decade


def cmloop_file(d, code, p2_bp, p2_lp, freq=FREQ):
    vec = {}
    for loop, p2 in (("bp", p2_bp), ("lp", p2_lp)):
        _, q = injections(freq, p2)
        vec.update({f"{k}_{loop}": v for k, v in q.items()})
    write_complex(d / f"cmloop_{code}.dat", freq, vec)


def test_loop_gain_needs_both_injections():
    p2 = TWO_PI * 30e6
    t, q = injections(FREQ, p2)
    assert np.allclose(measure.loop_gain(q["vx"], q["vy"], q["ix"], q["iy"]), t, rtol=1e-9)
    pm, ugf = measure.phase_margin(FREQ, measure.loop_gain(**q))
    want_pm, want_ugf = analytic(p2)
    assert pm == pytest.approx(want_pm, abs=0.2)
    assert ugf == pytest.approx(want_ugf, rel=0.01)
    # neither injection alone, nor a swapped side or current sign, gives it
    tv, ti = -q["vy"] / q["vx"], -q["iy"] / q["ix"]
    assert abs(measure.phase_margin(FREQ, tv)[0] - want_pm) > 3
    assert abs(measure.phase_margin(FREQ, ti)[0] - want_pm) > 3
    for wrong in (measure.loop_gain(q["vy"], q["vx"], -q["iy"], -q["ix"]),
                  measure.loop_gain(q["vx"], q["vy"], q["ix"], -q["iy"])):
        try:
            assert abs(measure.phase_margin(FREQ, wrong)[0] - want_pm) > 3
        except measure.MeasureError:
            pass


@pytest.mark.parametrize("worst_bp,worst_lp", [(15, 0), (0, 15)])
def test_cmloop_worst_code(tmp_path, worst_bp, worst_lp):
    p2 = {"low": TWO_PI * 8e6, "mid": TWO_PI * 30e6, "high": TWO_PI * 100e6}
    bp = {0: "mid", 15: "mid", 7: "high"}
    lp = {0: "high", 15: "high", 7: "mid"}
    bp[worst_bp] = "low"
    lp[worst_lp] = "low"
    for code in (0, 15, 7):
        cmloop_file(tmp_path, code, p2[bp[code]], p2[lp[code]])
    fig = ok("cmloop", tmp_path)
    pm, ugf = analytic(p2["low"])
    assert pm < analytic(p2["mid"])[0] - 10
    for loop in ("bp", "lp"):
        assert fig[f"pm_{loop}_deg"] == pytest.approx(pm, abs=0.2)
        assert fig[f"ugf_{loop}_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)


def test_cmloop_ngspice_loop(tmp_path):
    """cases/cmloop_toy.sp: a transconductor loop wired as the benches must be."""
    fig = ok("cmloop", CASES / "cmloop_toy")
    for loop in ("bp", "lp"):
        assert fig[f"pm_{loop}_deg"] == pytest.approx(46.53, abs=0.1)
        assert fig[f"ugf_{loop}_mhz"] == pytest.approx(1912.3, rel=0.005)
    assert shutil.which("ngspice"), "ngspice not found"
    subprocess.run(["ngspice", "-b", str(CASES / "cmloop_toy.sp")], cwd=tmp_path,
                   capture_output=True, check=True, timeout=120)
    assert ok("cmloop", tmp_path) == fig


def test_cmloop_no_crossing_fails_that_loop(tmp_path):
    cmloop_file(tmp_path, 3, TWO_PI * 30e6, TWO_PI * 30e6)
    cmloop_file(tmp_path, 4, TWO_PI * 30e6, TWO_PI * 30e6, freq=np.logspace(0, 6, 121))
    p = run("cmloop", tmp_path)
    assert p.returncode != 0
    assert "cmloop_4.dat" in p.stderr and "stays above 1" in p.stderr
    assert "pm_bp_deg" not in p.stdout and "pm_lp_deg" not in p.stdout


def test_cmloop_positive_feedback_fails(tmp_path):
    _, q = injections(FREQ, TWO_PI * 30e6)
    vec = {f"{k}_{loop}": v for loop in ("bp", "lp") for k, v in q.items()}
    vec["vy_bp"] = -vec["vy_bp"]
    write_complex(tmp_path / "cmloop_1.dat", FREQ, vec)
    p = run("cmloop", tmp_path)
    assert p.returncode != 0 and "pm_bp_deg" not in p.stdout and "pm_lp_deg" in p.stdout


# --------------------------------------------------------------------------
# start-up and common-mode steps

PERIOD = 1 / 20e6
OMEGA = TWO_PI * 20e6


def window_amplitude(end, final, jump, tau, start, phase):
    """Exact amplitude at 20 MHz over the cycle before `end` of
    (final + jump*exp(-(t-start)/tau)) * sin(OMEGA*t + phase), the cycle lying after start."""
    a = np.asarray(end) - PERIOD
    decay = np.exp(-(a - start) / tau)
    fall = 1 - math.exp(-PERIOD / tau)
    mean = jump * decay * tau / PERIOD * fall
    twice = jump * decay * np.exp(-2j * OMEGA * a) * fall / ((1 / tau + 2j * OMEGA) * PERIOD)
    return np.abs(np.exp(1j * phase) * (final + mean) - np.exp(-1j * phase) * twice)


def tone_entry(final, jump, tau, start, phase, band, stop):
    """Last entry of that amplitude into final +- band, scanned every 0.02 ns."""
    step = 0.02e-9
    ends = np.arange(start + PERIOD, stop, step)
    deviation = window_amplitude(ends, final, jump, tau, start, phase) - final
    i = int(np.nonzero(np.abs(deviation) > band)[0][-1])
    edge = math.copysign(band, deviation[i])
    return ends[i] + (edge - deviation[i]) / (deviation[i + 1] - deviation[i]) * step


def offset_entry(jump, tau, start, band):
    """Window end at which the one-cycle mean of jump*exp(-(t-start)/tau) falls to band."""
    factor = tau / PERIOD * (1 - math.exp(-PERIOD / tau))
    return start + tau * math.log(abs(jump) * factor / band) + PERIOD


def envelope(t, final, jump, tau, start):
    """Zero before start, then final + jump*exp(-(t-start)/tau)."""
    return np.where(t < start, 0.0, final + jump * np.exp(-np.maximum(t - start, 0) / tau))


def decaying(t, jump, tau, start):
    """jump until start, then jump*exp(-(t-start)/tau)."""
    return jump * np.exp(-np.maximum(t - start, 0) / tau)


# common-mode deviations from the final value, piecewise linear (us, V), and
# the time at which each enters the 5 mV band for good
SHAPES = {
    "fast": ([0, 1, 1.2, 1.4], [-0.5, -0.2, 0.01, 0.0], 1.3),
    "mid": ([0, 1, 1.8, 2.2, 3.0], [-0.6, -0.1, 0.02, -0.004, 0.0], 2.05),
    "slow": ([0, 1, 1.5, 2, 2.5, 3, 3.5], [0, 0.3, -0.2, 0.05, -0.008, 0.003, 0.0], 2.5 + 0.5 * 3 / 11),
}
FINAL = {"vcm_bp": 0.6, "vcm_lp": 0.55, "vcm_gate": 0.62}

# output offset (jump V, tau us) and tone (final V, jump V, tau us), both from 1 us
OFFSETS = {"early": (0.05, 0.05), "late": (0.2, 0.5)}
TONES = {
    "early": (0.05, 0.04, 0.1),
    "late": (0.05, 0.04, 0.5),
    "quick": (0.05, -0.03, 0.3),
    "creeping": (0.05, 0.04, 4.0),
    "weak": (0.0008, 0.0, 0.1),
}
TONE_IN = 0.01
TONE_PHASE = 0.7


def startup_file(d, bp="fast", lp="mid", offset="early", tone="early",
                 tone_start=1.0, lp_drift=0.0, names=None, record="startup.dat"):
    knots = np.concatenate([np.array(SHAPES[s][0]) * US for s in (bp, lp, "mid")])
    t = nonuniform_time(10 * US, seed=3, hmin=0.05e-9, hmax=0.25e-9, extra=knots)
    cols = {"time": t}
    for name, shape in (("vcm_bp", bp), ("vcm_lp", lp), ("vcm_gate", "mid")):
        kt, kv, _ = SHAPES[shape]
        cols[name] = FINAL[name] + np.interp(t, np.array(kt) * US, kv)
    cols["vcm_lp"] = cols["vcm_lp"] + lp_drift * t / t[-1]
    cols["vin"] = sine(t, TONE_IN, 20e6)
    final, jump, tau = TONES[tone]
    offset_jump, offset_tau = OFFSETS[offset]
    cols["vout"] = (decaying(t, offset_jump, offset_tau * US, 1.0 * US)
                    + envelope(t, final, jump, tau * US, tone_start * US) * np.sin(OMEGA * t + TONE_PHASE))
    names = names or list(cols)
    write_real(d / record, names, [cols[n] for n in names])


def tone_settles(tone, band=0.01, start=1.0):
    final, jump, tau = TONES[tone]
    return tone_entry(final, jump, tau * US, start * US, TONE_PHASE, band * final, 10 * US)


@pytest.mark.parametrize("case", [
    dict(bp="slow", lp="mid"),
    dict(bp="fast", lp="slow"),
    dict(bp="mid", lp="fast", offset="late"),
    dict(bp="fast", lp="mid", tone="late"),
])
def test_startup_last_signal(tmp_path, case):
    startup_file(tmp_path, **case)
    fig = ok("startup", tmp_path, "--ramp-end", "1e-6")
    jump, tau = OFFSETS[case.get("offset", "early")]
    entries = [SHAPES[case["bp"]][2] * US, SHAPES[case["lp"]][2] * US,
               offset_entry(jump, tau * US, 1.0 * US, 0.005), tone_settles(case.get("tone", "early"))]
    assert fig["settle_us"] == pytest.approx((max(entries) - 1 * US) / US, abs=5e-4)
    assert fig["gate_cm_v"] == pytest.approx(FINAL["vcm_gate"], abs=1e-9)
    assert fig["tone_gain_db"] == pytest.approx(20 * math.log10(0.05 / TONE_IN), abs=0.005)


def test_startup_closed_forms():
    # each case above has one latest signal, at least 0.2 us ahead of the rest
    assert offset_entry(0.2, 0.5 * US, 1.0 * US, 0.005) / US == pytest.approx(
        1.05 + 0.5 * math.log(0.2 * 10 * (1 - math.exp(-0.1)) / 0.005), abs=1e-9)
    assert offset_entry(0.2, 0.5 * US, 1.0 * US, 0.005) / US == pytest.approx(2.8697, abs=1e-4)
    # the tone's mean deviation over a cycle alone gives 3.2162 us; the ripple
    # at twice the tone moves it by at most a period over 4 pi
    assert tone_settles("late") / US == pytest.approx(3.2162, abs=PERIOD / (4 * math.pi) / US)
    assert tone_settles("early") / US < 1.6


def test_startup_bands(tmp_path):
    # a wider band: 'slow' enters 10 mV at 2 + 0.5*0.04/0.058 us
    startup_file(tmp_path, bp="slow", lp="fast")
    fig = ok("startup", tmp_path, "--ramp-end", "1e-6", "--band", "0.01")
    assert fig["settle_us"] == pytest.approx(1.0 + 0.5 * 0.04 / 0.058, abs=1e-5)
    startup_file(tmp_path, tone="late")
    fig = ok("startup", tmp_path, "--ramp-end", "1e-6", "--tone-band", "0.02")
    assert fig["settle_us"] == pytest.approx((tone_settles("late", band=0.02) - 1 * US) / US, abs=5e-4)


def test_startup_ramp_end_counts(tmp_path):
    startup_file(tmp_path, bp="fast", lp="fast")
    fast = max(SHAPES["fast"][2] * US, tone_settles("early"))
    assert ok("startup", tmp_path, "--ramp-end", "1e-6")["settle_us"] == pytest.approx(
        (fast - 1 * US) / US, abs=5e-4)
    assert ok("startup", tmp_path, "--ramp-end", "1.7e-6")["settle_us"] == 0


def test_startup_late_tone(tmp_path):
    startup_file(tmp_path, tone="quick", tone_start=5.5)
    fig = ok("startup", tmp_path, "--ramp-end", "1e-6")
    assert fig["settle_us"] == pytest.approx((tone_settles("quick", start=5.5) - 1 * US) / US, abs=5e-4)
    assert fig["settle_us"] > 5


def test_startup_not_settled(tmp_path):
    startup_file(tmp_path, lp_drift=0.2)
    assert "vcm_lp: not settled" in fails("startup", tmp_path, "--ramp-end", "1e-6")
    startup_file(tmp_path, tone="creeping")
    assert "output tone: not settled" in fails("startup", tmp_path, "--ramp-end", "1e-6")


def test_startup_dead_path(tmp_path):
    startup_file(tmp_path, tone="weak")
    assert "dead signal path" in fails("startup", tmp_path, "--ramp-end", "1e-6")


def test_startup_garbled(tmp_path):
    startup_file(tmp_path, names=["time", "vcm_bp", "vcm_lp", "vin", "vout"])
    assert "missing column 'vcm_gate'" in fails("startup", tmp_path, "--ramp-end", "1e-6")
    startup_file(tmp_path)
    lines = (tmp_path / "startup.dat").read_text().splitlines()
    lines[5000] = lines[5000][:40]
    (tmp_path / "startup.dat").write_text("\n".join(lines) + "\n")
    assert "startup.dat:5001" in fails("startup", tmp_path, "--ramp-end", "1e-6")


def wake_case(d, ramp, wake):
    """A supply ramp and a wake-up record, both starting at 1 us; the known settling of each."""
    for record, (bp, lp, tone) in (("startup.dat", ramp), ("wakeup.dat", wake)):
        startup_file(d, bp=bp, lp=lp, tone=tone, record=record)
    jump, tau = OFFSETS["early"]
    offset = offset_entry(jump, tau * US, 1.0 * US, 0.005)
    return [(max(SHAPES[bp][2] * US, SHAPES[lp][2] * US, offset, tone_settles(tone)) - 1 * US) / US
            for bp, lp, tone in (ramp, wake)]


@pytest.mark.parametrize("ramp, wake", [
    (("slow", "fast", "early"), ("fast", "fast", "early")),
    (("fast", "fast", "early"), ("slow", "fast", "early")),
    (("fast", "mid", "early"), ("fast", "fast", "late")),
])
def test_wake_worst_of_two(tmp_path, ramp, wake):
    ramp_us, wake_us = wake_case(tmp_path, ramp, wake)
    assert abs(ramp_us - wake_us) > 0.2
    fig = ok("startup", tmp_path, "--ramp-end", "1e-6", "--wake-at", "1e-6")
    assert fig["ramp_settle_us"] == pytest.approx(ramp_us, abs=5e-4)
    assert fig["wake_settle_us"] == pytest.approx(wake_us, abs=5e-4)
    assert fig["settle_us"] == pytest.approx(max(ramp_us, wake_us), abs=5e-4)
    assert fig["wake_tone_gain_db"] == pytest.approx(20 * math.log10(0.05 / TONE_IN), abs=0.005)


def test_wake_start_counts(tmp_path):
    # the same wake-up record, measured from a pd edge 0.5 us later
    _, wake_us = wake_case(tmp_path, ("fast", "fast", "early"), ("slow", "fast", "early"))
    fig = ok("startup", tmp_path, "--ramp-end", "1e-6", "--wake-at", "1.5e-6")
    assert fig["wake_settle_us"] == pytest.approx(wake_us - 0.5, abs=5e-4)


def test_wake_not_settled(tmp_path):
    startup_file(tmp_path, bp="fast", lp="fast")
    startup_file(tmp_path, bp="fast", lp="fast", tone="creeping", record="wakeup.dat")
    err = fails("startup", tmp_path, "--ramp-end", "1e-6", "--wake-at", "1e-6")
    assert "wakeup.dat: output tone: not settled" in err


def test_wake_missing_or_garbled(tmp_path):
    startup_file(tmp_path)
    assert "wakeup.dat: missing file" in fails("startup", tmp_path, "--ramp-end", "1e-6", "--wake-at", "1e-6")
    startup_file(tmp_path, names=["time", "vcm_bp", "vcm_gate", "vin", "vout"], record="wakeup.dat")
    assert "missing column 'vcm_lp'" in fails("startup", tmp_path, "--ramp-end", "1e-6", "--wake-at", "1e-6")
    startup_file(tmp_path, record="wakeup.dat")
    lines = (tmp_path / "wakeup.dat").read_text().splitlines()
    lines[7000] = lines[7000][:30]
    (tmp_path / "wakeup.dat").write_text("\n".join(lines) + "\n")
    assert "wakeup.dat:7001" in fails("startup", tmp_path, "--ramp-end", "1e-6", "--wake-at", "1e-6")
    startup_file(tmp_path, record="wakeup.dat")
    assert "record too short" in fails("startup", tmp_path, "--ramp-end", "1e-6", "--wake-at", "9.5e-6")
    assert run("startup", tmp_path, "--ramp-end", "1e-6", "--wake-at", "nan").returncode == 2
    assert run("tone", tmp_path, "--wake-at", "1e-6").returncode == 2


STEPS = (1.5, 5.5)
CM_END = 9.5
# common-mode bumps after each step, piecewise linear (offset from the step in us, V)
BUMPS = {
    "down": ([0, 0.1, 0.3, 0.5, 0.9, 1.5], [0, -0.03, -0.01, 0.02, 0.0, 0.0]),
    "up": ([0, 0.1, 0.3, 0.5, 0.9, 1.5], [0, 0.04, 0.01, -0.025, 0.0, 0.0]),
    "gate_down": ([0, 0.01, 1.0, 3.0], [0, -0.9, -0.3, 0.0]),
    "gate_up": ([0, 0.01, 1.0, 3.0], [0, 0.85, 0.25, 0.0]),
}


def bumps(t, level, shapes):
    y = np.full_like(t, level)
    for start, shape in zip(STEPS, shapes):
        kt, kv = BUMPS[shape]
        y += np.interp(t, start * US + np.array(kt) * US, kv, left=0.0, right=0.0)
    return y


def cmstep_file(d, tones, bp=("down", "up"), cm=(1.1, 0.1, 1.1), steps=STEPS, names=None):
    """tones: the tone before the steps (V), then (final V, jump V, tau us) after each."""
    knots = [s * US + np.array(BUMPS[k][0]) * US for s, k in zip(STEPS, bp)]
    knots += [s * US + np.array(BUMPS[k][0]) * US for s, k in zip(STEPS, ("gate_down", "gate_up"))]
    knots += [np.array([s, s + 0.01]) * US for s in steps]
    t = nonuniform_time(CM_END * US, seed=7, hmin=0.05e-9, hmax=0.25e-9, extra=np.concatenate(knots))
    cm_t = [0.0]
    cm_v = [cm[0]]
    for k, s in enumerate(steps):
        cm_t += [s * US, (s + 0.01) * US]
        cm_v += [cm[k], cm[k + 1]]
    amp = np.full_like(t, tones[0])
    for s, (final, jump, tau) in zip(steps, tones[1:]):
        after = t >= s * US
        amp[after] = final + jump * np.exp(-(t[after] - s * US) / (tau * US))
    cols = {
        "time": t,
        "vcm_in": np.interp(t, cm_t, cm_v),
        "vcm_gate": bumps(t, 0.69, ("gate_down", "gate_up")),
        "vcm_bp": bumps(t, 0.66, bp),
        "vin": sine(t, TONE_IN, 20e6),
        "vout": 0.002 + amp * np.sin(OMEGA * t + TONE_PHASE),
    }
    names = names or list(cols)
    write_real(d / "cmstep.dat", names, [cols[n] for n in names])


def cmstep_args(steps=STEPS):
    return ["--steps", ",".join(f"{s}e-6" for s in steps)]


def recovery(final, jump, tau, start, stop, band=0.01):
    return (tone_entry(final, jump, tau * US, start * US, TONE_PHASE, band * final, stop * US)
            - start * US) / US


@pytest.mark.parametrize("tones,bp", [
    ((0.05, (0.048, -0.04, 0.25), (0.05, 0.03, 0.15)), ("down", "up")),
    ((0.05, (0.048, -0.04, 0.12), (0.05, 0.03, 0.3)), ("up", "down")),
])
def test_cmstep_recovery(tmp_path, tones, bp):
    cmstep_file(tmp_path, tones, bp=bp)
    fig = ok("cmstep", tmp_path, *cmstep_args())
    stops = (STEPS[1], CM_END)
    want = [recovery(*tone, start, stop) for tone, start, stop in zip(tones[1:], STEPS, stops)]
    assert want[0] > 0.5 and want[1] > 0.5 and abs(want[0] - want[1]) > 0.2
    assert fig["settle1_us"] == pytest.approx(want[0], abs=5e-4)
    assert fig["settle2_us"] == pytest.approx(want[1], abs=5e-4)
    assert fig["settle_us"] == pytest.approx(max(want), abs=5e-4)
    assert fig["tone0_mv"] == pytest.approx(50, rel=1e-4)
    assert fig["tone1_mv"] == pytest.approx(48, rel=1e-4)
    assert fig["tone2_mv"] == pytest.approx(50, rel=1e-4)
    peaks = {"down": -30.0, "up": 40.0}
    assert fig["bp_peak1_mv"] == pytest.approx(peaks[bp[0]], abs=1e-6)
    assert fig["bp_peak2_mv"] == pytest.approx(peaks[bp[1]], abs=1e-6)
    assert fig["gate_peak1_mv"] == pytest.approx(-900, abs=1e-6)
    assert fig["gate_peak2_mv"] == pytest.approx(850, abs=1e-6)


def test_cmstep_band(tmp_path):
    tones = (0.05, (0.048, -0.04, 0.25), (0.05, 0.03, 0.15))
    cmstep_file(tmp_path, tones)
    fig = ok("cmstep", tmp_path, *cmstep_args(), "--tone-band", "0.03")
    assert fig["settle1_us"] == pytest.approx(recovery(*tones[1], STEPS[0], STEPS[1], band=0.03), abs=5e-4)


def test_cmstep_failures(tmp_path):
    good = (0.05, (0.048, -0.04, 0.25), (0.05, 0.03, 0.15))
    cmstep_file(tmp_path, good, cm=(1.1, 1.1, 0.1))
    assert "step 1 at 1.5 us: input common mode moves only" in fails("cmstep", tmp_path, *cmstep_args())
    cmstep_file(tmp_path, (0.05, (0.048, -0.04, 0.25), (0.0004, 0.0, 0.15)))
    assert "step 2 at 5.5 us: output tone: dead signal path" in fails("cmstep", tmp_path, *cmstep_args())
    cmstep_file(tmp_path, (0.05, (0.048, -0.04, 2.0), (0.05, 0.03, 0.15)))
    assert "step 1 at 1.5 us: output tone: not settled" in fails("cmstep", tmp_path, *cmstep_args())
    cmstep_file(tmp_path, good)
    assert "record too short" in fails("cmstep", tmp_path, *cmstep_args((0.5, 5.5)))
    assert "record too short" in fails("cmstep", tmp_path, *cmstep_args((1.5, 9.0)))
    assert "increasing order" in fails("cmstep", tmp_path, *cmstep_args((5.5, 1.5)))
    assert run("cmstep", tmp_path).returncode == 2
    assert run("cmstep", tmp_path, "--steps", "1.5e-6,x").returncode == 2
    assert run("startup", tmp_path, "--ramp-end", "1e-6", *cmstep_args()).returncode == 2
    cmstep_file(tmp_path, good, names=["time", "vcm_gate", "vcm_bp", "vin", "vout"])
    assert "missing column 'vcm_in'" in fails("cmstep", tmp_path, *cmstep_args())
    (tmp_path / "cmstep.dat").unlink()
    assert "missing file" in fails("cmstep", tmp_path, *cmstep_args())


# --------------------------------------------------------------------------
# failures through the command line


def test_missing_files(tmp_path):
    for kind in ("tone", "im3", "cmloop"):
        assert "missing file" in fails(kind, tmp_path) or kind == "cmloop"
    assert "no cmloop_CODE.dat" in fails("cmloop", tmp_path)
    assert "missing file" in fails("startup", tmp_path, "--ramp-end", "1e-6")


def test_missing_column(tmp_path):
    t = nonuniform_time(1.2 * US, seed=4)
    write_real(tmp_path / "tone.dat", ["time", "vin", "v(outp)"], [t, t, t])
    assert "missing column 'vout'" in fails("tone", tmp_path)
    _, q = injections(FREQ, TWO_PI * 30e6)
    write_complex(tmp_path / "cmloop_2.dat", FREQ, {f"{k}_bp": v for k, v in q.items()})
    assert "missing column 'vx_lp'" in run("cmloop", tmp_path).stderr


@pytest.mark.parametrize("bad", ["1.0e-9  abc", "1.0e-9", "1.0e-9  nan", "# comment"])
def test_garbled_line(tmp_path, bad):
    t = nonuniform_time(1.2 * US, seed=5)
    write_real(tmp_path / "im3.dat", ["time", "vout"], [t, sine(t, 0.05, 19e6) + sine(t, 0.05, 21e6)])
    lines = (tmp_path / "im3.dat").read_text().splitlines()
    lines.insert(100, bad)
    (tmp_path / "im3.dat").write_text("\n".join(lines) + "\n")
    assert "im3.dat:101" in fails("im3", tmp_path)


def test_too_short_record(tmp_path):
    tone_file(tmp_path, 0.9, 0.1, t_end=0.95 * US)
    assert "shorter than" in fails("tone", tmp_path)
    t = nonuniform_time(0.9 * US, seed=6)
    write_real(tmp_path / "im3.dat", ["time", "vout"], [t, sine(t, 0.05, 19e6)])
    assert "shorter than" in fails("im3", tmp_path)
    write_real(tmp_path / "startup.dat", ["time", "vcm_bp", "vcm_lp", "vcm_gate", "vin", "vout"],
               [t, t, t, t, t, t])
    assert "too short" in fails("startup", tmp_path, "--ramp-end", "0.85e-6")
    write_real(tmp_path / "tone.dat", ["time", "vin", "vout"], [[0.0], [0.0], [0.0]])
    assert "data rows" in fails("tone", tmp_path)


def test_run_folder_from_environment(tmp_path):
    tone_file(tmp_path, 0.9, 0.12)
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    assert "SIGNOFF_DIR" in fails("tone", None, env=env)
    p = run("tone", None, env={**env, "SIGNOFF_DIR": str(tmp_path)})
    assert p.returncode == 0 and "gain_db" in figures(p)
    assert run("startup", tmp_path).returncode != 0   # --ramp-end is required
