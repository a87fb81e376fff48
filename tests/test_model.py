"""Tests of the SystemVerilog model of the filter under Icarus."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402

MODEL = ROOT / "model"
CASES = ROOT / "tests" / "cases" / "model"
TYPICAL = CASES / "typical.params"
SWEEP_ARGS = ["+code=7", "+points=3", "+fstart_hz=19e6", "+fstop_hz=21e6"]
NUMBER = r"-?\d\.\d{9}e[+-]\d\d"
TONE = re.compile(rf"tone ({NUMBER}) ({NUMBER}) ({NUMBER})")


# helpers


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed, so the model cannot be tested"
    return path


def build(folder, top, *overrides):
    out = folder / f"{top}.vvp"
    cmd = [tool("iverilog"), "-g2012", "-s", top, *(f"-P{top}.{o}" for o in overrides),
           "-o", str(out), str(MODEL / "biquad.sv"), str(MODEL / f"{top}.sv")]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stdout + p.stderr
    return out


def run(program, *plusargs):
    return subprocess.run([tool("vvp"), "-n", str(program), *plusargs],
                          capture_output=True, text=True, cwd=ROOT)


def stops(p, message):
    out = p.stdout + p.stderr
    assert p.returncode != 0, out
    assert "FATAL" in out and message in out, out
    assert "tone " not in p.stdout


def sweep_peak(program, code, ratio=1.04, points=9):
    """Sweep around the code's F0 and return (F0, gain at F0, peak F0, gain at the top point).

    F0 and the gain come from the block figures by the equations in benches/model.py,
    written apart from the model's own.
    """
    f0, _, gain_db = bench.closed_form(bench.read_params(TYPICAL), code)
    p = run(program, f"+params={TYPICAL}", f"+code={code}", f"+points={points}",
            f"+fstart_hz={f0 / ratio:.9e}", f"+fstop_hz={f0 * ratio:.9e}")
    assert p.returncode == 0, p.stdout + p.stderr
    lines = p.stdout.splitlines()
    assert lines[-1] == "done", p.stdout
    assert len(lines) == points + 1, p.stdout
    tones = [TONE.fullmatch(line) for line in lines[:-1]]
    assert all(tones), p.stdout
    freqs = [float(t.group(1)) for t in tones]
    gains = [float(t.group(2)) for t in tones]

    # vertex of the parabola through the top three points, in log f
    top = gains.index(max(gains))
    assert 0 < top < points - 1, p.stdout
    x = [math.log(f) for f in freqs[top - 1:top + 2]]
    y = gains[top - 1:top + 2]
    step = x[1] - x[0]
    vertex = x[1] + step / 2 * (y[0] - y[2]) / (y[0] - 2 * y[1] + y[2])
    return f0, 10 ** (gain_db / 20), math.exp(vertex), gains[top]


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    return build(tmp_path_factory.mktemp("model"), "sweep")


# testbench


def test_testbench_passes(tmp_path):
    p = run(build(tmp_path, "tb_biquad"))
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert re.search(r"^PASS all \d+ checks$", p.stdout, re.M), out
    assert "FAIL" not in out
    assert "X or Z on trim2," in out and "X or Z on trim0," in out and "X or Z on pd," in out


# bad parameters


@pytest.mark.parametrize("case, message", [
    ("missing_key", "key vocm_v missing"),
    ("unknown_key", "line 42: unknown key 'gm3_s'"),
    ("table_15", "node table has 15 entries, code 11 missing"),
    ("duplicate_code", "line 31: code 4 given twice"),
    ("negative_ca", "line 35: Ca or Cb of code 9 is not positive"),
    ("node_short", "line 29: node takes a code, Ca and Cb in F, and the losses of both nodes in S"),
    ("zero_gm", "gm1_s, gm2_s and gm5_s must be positive"),
    ("bad_number", "line 14: '-0.4x1' is not a number"),
    ("large_phase", "the loop's excess phase -60.34 deg is not a small error"),
    ("oscillating", "code 0: damping -1.60717e-05 S with the loop's phase is not positive"),
    ("no_such_file", "cannot open parameter file"),
])
def test_bad_parameter_file_stops(sweep, case, message):
    path = CASES / f"{case}.params"
    assert path.exists() == (case != "no_such_file")
    stops(run(sweep, f"+params={path}", *SWEEP_ARGS), message)


@pytest.mark.parametrize("step, message", [
    ("0", "STEP_NS 0 is not positive"),
    ("2.0", "STEP_NS 2 gives 18.3 steps a period at F0 2.73923e+07 Hz, at least 20 needed"),
])
def test_bad_step_stops(tmp_path, step, message):
    stops(run(build(tmp_path, "sweep", f"STEP_NS={step}"), f"+params={TYPICAL}", *SWEEP_ARGS),
          message)


@pytest.mark.parametrize("drop, extra, message", [
    ("+code=7", [], "+code missing"),
    ("+points=3", ["+points=3x"], "+points=3x is not an integer"),
    ("+fstop_hz=21e6", ["+fstop_hz=abc"], "+fstop_hz=abc is not a number"),
    ("+code=7", ["+code=16"], "+code=16 is not 0 to 15"),
])
def test_bad_plusarg_stops(sweep, drop, extra, message):
    args = [a for a in SWEEP_ARGS if a != drop] + extra
    stops(run(sweep, f"+params={TYPICAL}", *args), message)


# sweep


def test_sweep_peak_at_closed_form_f0(sweep):
    f0, gain, peak, top = sweep_peak(sweep, 12)
    assert abs(peak / f0 - 1) < 0.002, (peak, f0)
    assert abs(top / gain - 1) < 0.005, (top, gain)


def test_sweep_peak_at_closed_form_f0_with_coarse_step(tmp_path):
    # At 1.7 ns and code 0 the step leaves 21 steps a period, where the peak without
    # the prewarp lands about 0.7% low.
    f0, gain, peak, top = sweep_peak(build(tmp_path, "sweep", "STEP_NS=1.7"), 0)
    assert abs(peak / f0 - 1) < 0.002, (peak, f0)
    assert abs(top / gain - 1) < 0.005, (top, gain)
