"""Tests of runs/crossings.py on run folders with known figures."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "runs" / "crossings.py"
sys.path.insert(0, str(ROOT / "runs"))
import crossings  # noqa: E402

GROUPS = crossings.HEADROOM_GROUPS

# lines that ngspice and the kit print around the figures
NOISE = [
    "OSDI(debug) n.xdut.xf.xcore.xgm2.xr5.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax",
    "Note: Dynamic gmin stepping completed",
    "No. of Data Rows : 1",
    "fh                  =  2.228080e+07",
]


# helpers


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def fails(*args):
    p = run(*args)
    assert p.returncode != 0
    assert p.stdout == "", "no table may be printed"
    assert "error" in p.stderr
    return p.stderr


def write_log(folder, lines, name="run.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("\n".join(NOISE + lines + ["ngspice-45 done"]) + "\n")


def headroom_values(low_group="gm5_tail", low=-23.5):
    values = {g: 100.0 + i for i, g in enumerate(GROUPS)}
    values[low_group] = low
    return values


def write_headroom(out, corner, values, worst=None, drop=()):
    lines = [f"{g}_mv = {v}" for g, v in values.items() if g not in drop]
    lines.append(f"worst_mv = {min(values.values()) if worst is None else worst}")
    lines.append(f"worst group: {min(values, key=values.get)}")
    write_log(out / "spec" / "headroom" / corner, lines)


def write_crossing(out, corner, code=9, f0=19.95, raw=17.31, q=4.82, gain=-0.41, im3=-41.27,
                   headroom=None):
    ac = [f"code = {code}", f"f0_untrimmed_mhz = {raw}", f"f0_mhz = {f0}", f"q = {q}",
          f"gain_db = {gain}"]
    write_log(out / "spec" / "crossing_ac" / corner, ac)
    write_log(out / "spec" / "crossing_im3" / corner, ["Note: Simulation executed from .control section"])
    write_log(out / "spec" / "crossing_im3" / corner, [f"im3_dbc = {im3}", "a1_mv = 43.4"], "post.log")
    write_headroom(out, corner, headroom or headroom_values())


def table_rows(text):
    rows = [line.strip("|").split("|") for line in text.splitlines() if line.startswith("|")]
    return [[cell.strip() for cell in row] for row in rows[2:]]


# figure reader


def test_reader_takes_figures_and_skips_meas_lines(tmp_path):
    write_log(tmp_path, ["q = 4.839", "gain_db = -0.144754", "code = 10"])
    got = crossings.read_figures(tmp_path)
    assert got == {"q": 4.839, "gain_db": -0.144754, "code": 10.0}
    assert "fh" not in got


def test_reader_joins_post_log(tmp_path):
    write_log(tmp_path, ["code = 3"])
    write_log(tmp_path, ["im3_dbc = -52.2"], "post.log")
    assert crossings.read_figures(tmp_path)["im3_dbc"] == -52.2


def test_reader_refuses_garbled_value(tmp_path):
    write_log(tmp_path, ["q = 4.8x"])
    with pytest.raises(crossings.RunError, match="not a number"):
        crossings.read_figures(tmp_path)


def test_reader_refuses_two_values_under_one_name(tmp_path):
    write_log(tmp_path, ["q = 4.8", "q = 5.1"])
    with pytest.raises(crossings.RunError, match="twice"):
        crossings.read_figures(tmp_path)


def test_reader_needs_run_log(tmp_path):
    with pytest.raises(crossings.RunError, match="no run.log"):
        crossings.read_figures(tmp_path)


# headroom


@pytest.mark.parametrize("low_group", [GROUPS[0], GROUPS[-1], "gm3_controlled_load"])
def test_headroom_finds_worst_group_anywhere(tmp_path, low_group):
    write_headroom(tmp_path, "typical", headroom_values(low_group, -31.2))
    groups, worst, group = crossings.headroom(tmp_path, "typical")
    assert (worst, group) == (-31.2, low_group)
    assert groups["gm1_pair"] == (-31.2 if low_group == "gm1_pair" else 100.0)


def test_headroom_table_columns_follow_corners(tmp_path):
    write_headroom(tmp_path, "slow_cold", headroom_values("gm1_tail", -48.0))
    write_headroom(tmp_path, "fast_hot", headroom_values("bias", 12.5))
    p = run("headroom", tmp_path, "--corners", "slow_cold,fast_hot", "--table", tmp_path / "t.md")
    assert p.returncode == 0, p.stderr
    rows = {row[0]: row[1:] for row in table_rows(p.stdout)}
    assert rows["gm1_tail"] == ["-48.0", "102.0"]
    assert rows["bias"] == ["132.0", "12.5"]
    assert rows["worst"] == ["-48.0", "12.5"]
    assert rows["worst group"] == ["gm1_tail", "bias"]
    assert (tmp_path / "t.md").read_text() == p.stdout


def test_headroom_missing_group_fails(tmp_path):
    write_headroom(tmp_path, "typical", headroom_values(), drop=("gm5_controlled_load",))
    assert "gm5_controlled_load_mv" in fails("headroom", tmp_path, "--corners", "typical")


def test_headroom_missing_corner_fails(tmp_path):
    write_headroom(tmp_path, "typical", headroom_values())
    assert "slow_cold" in fails("headroom", tmp_path, "--corners", "typical,slow_cold")


def test_headroom_worst_must_agree_with_groups(tmp_path):
    write_headroom(tmp_path, "typical", headroom_values("gm2_pair", -10.0), worst=10.0)
    assert "worst_mv" in fails("headroom", tmp_path, "--corners", "typical")


def test_headroom_needs_corners(tmp_path):
    write_headroom(tmp_path, "typical", headroom_values())
    assert "no corners" in fails("headroom", tmp_path, "--corners", ",")


# crossings


def test_crossings_row_in_column_order(tmp_path):
    write_crossing(tmp_path, "ss_bcs_cold", code=4, f0=19.61, raw=16.2, q=4.31, gain=-1.22,
                   im3=-47.9, headroom=headroom_values("gm1_tail_cascode", -61.04))
    write_crossing(tmp_path, "ff_wcs_hot", code=12, f0=20.4, raw=23.9, q=5.71, gain=1.02, im3=-36.5)
    p = run("crossings", tmp_path, "--corners", "ss_bcs_cold,ff_wcs_hot")
    assert p.returncode == 0, p.stderr
    assert table_rows(p.stdout) == [
        ["ss_bcs_cold", "4", "16.20", "19.61", "4.31", "-1.22", "-47.90", "-61.0", "gm1_tail_cascode"],
        ["ff_wcs_hot", "12", "23.90", "20.40", "5.71", "1.02", "-36.50", "-23.5", "gm5_tail"],
    ]


def test_crossings_missing_im3_fails(tmp_path):
    write_crossing(tmp_path, "fs_low_hot")
    (tmp_path / "spec" / "crossing_im3" / "fs_low_hot" / "post.log").unlink()
    assert "im3_dbc" in fails("crossings", tmp_path, "--corners", "fs_low_hot")


def test_crossings_missing_headroom_fails(tmp_path):
    write_crossing(tmp_path, "fs_low_hot")
    (tmp_path / "spec" / "headroom" / "fs_low_hot" / "run.log").unlink()
    assert "run.log" in fails("crossings", tmp_path, "--corners", "fs_low_hot")


def test_crossings_refuses_odd_code(tmp_path):
    write_crossing(tmp_path, "sf_low_cold", code=7.5)
    assert "trim code" in fails("crossings", tmp_path, "--corners", "sf_low_cold")


# mismatch statistics


def write_samples(out, values, corner="fast_hot"):
    for n, value in enumerate(values, 1):
        write_log(out / "spec" / "crossing_im3" / f"{corner}_sample_{n}", [])
        write_log(out / "spec" / "crossing_im3" / f"{corner}_sample_{n}", [f"im3_dbc = {value}"], "post.log")


def stats(out, samples, worst="max"):
    return run("stats", out, "--bench", "crossing_im3", "--corner", "fast_hot", "--figure", "im3_dbc",
               "--samples", samples, "--worst", worst)


@pytest.mark.parametrize("values", [[-40.0, -38.0, -42.0], [-42.0, -40.0, -38.0]])
def test_stats_known_spread(tmp_path, values):
    write_samples(tmp_path, values)
    p = stats(tmp_path, 3)
    assert p.returncode == 0, p.stderr
    assert p.stdout.splitlines() == [
        "samples = 3", "im3_dbc_mean = -40", "im3_dbc_sigma = 2", "im3_dbc_worst = -38"]
    p = stats(tmp_path, 3, "min")
    assert "im3_dbc_worst = -42" in p.stdout.splitlines()


def test_stats_leaves_out_the_nominal_run(tmp_path):
    write_samples(tmp_path, [-40.0, -42.0])
    write_log(tmp_path / "spec" / "crossing_im3" / "fast_hot", ["im3_dbc = -10"])
    assert "im3_dbc_worst = -40" in stats(tmp_path, 2).stdout.splitlines()


def test_stats_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [-40.0, -38.0])
    assert "sample_3" in fails("stats", tmp_path, "--bench", "crossing_im3", "--corner", "fast_hot",
                               "--figure", "im3_dbc", "--samples", "3", "--worst", "max")


def test_stats_more_samples_than_asked_fails(tmp_path):
    write_samples(tmp_path, [-40.0, -38.0, -39.0])
    assert "more samples" in fails("stats", tmp_path, "--bench", "crossing_im3", "--corner", "fast_hot",
                                   "--figure", "im3_dbc", "--samples", "2", "--worst", "max")


def test_stats_sample_without_figure_fails(tmp_path):
    write_samples(tmp_path, [-40.0, -38.0])
    (tmp_path / "spec" / "crossing_im3" / "fast_hot_sample_2" / "post.log").unlink()
    assert "im3_dbc" in fails("stats", tmp_path, "--bench", "crossing_im3", "--corner", "fast_hot",
                              "--figure", "im3_dbc", "--samples", "2", "--worst", "max")


# reference-current sweep


def write_swept(out, corner, current, **figures):
    run = crossings.swept_corner(corner, current)
    headroom = figures.pop("headroom", headroom_values(low=45.0))
    write_crossing(out, run, **figures, headroom=headroom)


def test_iref_rows_follow_corners_and_currents(tmp_path):
    write_swept(tmp_path, "typical", 9, q=5.61)
    write_swept(tmp_path, "typical", 11, im3=-35.2)
    write_swept(tmp_path, "fast_hot", 9, headroom=headroom_values("gm2_cascode", 24.0))
    write_swept(tmp_path, "fast_hot", 11, f0=20.31)
    p = run("iref", tmp_path, "--corners", "typical,fast_hot", "--currents", "9,11",
            "--table", tmp_path / "t.md")
    assert p.returncode == 0, p.stderr
    rows = table_rows(p.stdout)
    assert [row[:2] for row in rows] == [["typical", "9"], ["typical", "11"], ["fast_hot", "9"], ["fast_hot", "11"]]
    assert rows[0][5] == "5.61 (missed)"
    assert rows[1][7] == "-35.20 (missed)"
    assert rows[2][8:] == ["24.00 (missed)", "gm2_cascode"]
    assert rows[3][4] == "20.31"
    assert "3 missed aims" in p.stderr
    assert (tmp_path / "t.md").read_text() == p.stdout


def test_iref_failed_run_still_prints_its_row(tmp_path):
    write_swept(tmp_path, "slow_hot", 9)
    write_swept(tmp_path, "slow_hot", 11)
    run_folder = tmp_path / "spec" / "crossing_im3" / crossings.swept_corner("slow_hot", 11)
    (run_folder / "post.log").unlink()
    p = run("iref", tmp_path, "--corners", "slow_hot", "--currents", "9,11")
    assert p.returncode == 1
    rows = table_rows(p.stdout)
    assert rows[1][7] == "failed"
    assert rows[0][7] == "-41.27"
    assert "1 failed" in p.stderr


def test_iref_missing_headroom_is_a_failure(tmp_path):
    write_swept(tmp_path, "typical", 10)
    other = tmp_path / "elsewhere"
    p = run("iref", tmp_path, "--corners", "typical", "--currents", "10", "--headroom-out", other)
    assert p.returncode == 1
    assert table_rows(p.stdout)[0][8:] == ["failed", ""]


def test_iref_needs_currents(tmp_path):
    assert "currents" in fails("iref", tmp_path, "--corners", "typical", "--currents", "9,x")
    assert "currents" in fails("iref", tmp_path, "--corners", "typical", "--currents", "-1")


# the loops, start-up and bias over the reference current


def write_loops(out, corner, current, pm_bp=61.2, pm_lp=57.1, settle=1.31, ramp=77.8, wake=77.8):
    run = crossings.swept_corner(corner, current)
    for bench, figures in (("crossing_cmloop", [f"pm_bp_deg = {pm_bp}", f"pm_lp_deg = {pm_lp}"]),
                           ("crossing_startup", [f"settle_us = {settle}"])):
        write_log(out / "spec" / bench / run, ["Note: Simulation executed from .control section"])
        write_log(out / "spec" / bench / run, figures, "post.log")
    write_log(out / "spec" / "crossing_bias" / run, [f"ptat_ramp_mv = {ramp}", f"ptat_wake_mv = {wake}"])


def test_iref_loops_rows_and_aims(tmp_path):
    write_loops(tmp_path, "slow_cold", 9, pm_lp=43.0)
    write_loops(tmp_path, "slow_cold", 11, wake=0.03)
    write_loops(tmp_path, "fast_hot", 9, settle=5.2, ramp=121.0)
    write_loops(tmp_path, "fast_hot", 11)
    p = run("iref", tmp_path, "--corners", "slow_cold,fast_hot", "--currents", "9,11", "--loops")
    assert p.returncode == 0, p.stderr
    rows = table_rows(p.stdout)
    assert p.stdout.splitlines()[0].split("|")[3].strip() == "pm_bp_deg"
    assert rows[0] == ["slow_cold", "9", "61.20", "43.00 (missed)", "1.31", "77.80", "77.80"]
    assert rows[1][6] == "0.03 (missed)"
    assert rows[2][4:6] == ["5.20 (missed)", "121.00 (missed)"]
    assert rows[3] == ["fast_hot", "11", "61.20", "57.10", "1.31", "77.80", "77.80"]
    assert "4 missed aims" in p.stderr


def test_iref_loops_missing_bias_run_fails(tmp_path):
    write_loops(tmp_path, "typical", 9)
    folder = tmp_path / "spec" / "crossing_bias" / crossings.swept_corner("typical", 9)
    (folder / "run.log").unlink()
    p = run("iref", tmp_path, "--corners", "typical", "--currents", "9", "--loops")
    assert p.returncode == 1
    assert table_rows(p.stdout)[0][5:] == ["failed", "failed"]
    assert "2 failed" in p.stderr
