#!/usr/bin/env python3
"""Figures from the wrdata files that the benches write: tone, im3, cmloop, startup, cmstep."""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

PROG = "measure.py"

# transient spectra: a 1.0 us window, a 1 MHz grid
WINDOW_S = 1.0e-6
TONE_F = 20e6
TONE_F2 = 40e6
IM3_FREQS = (17e6, 19e6, 21e6, 23e6)
# a tone below this fraction of the record's peak counts as absent
ABSENT = 1e-6

# resampling grid for the transient windows
MIN_POINTS = 4096
MAX_POINTS = 1 << 22

CMLOOP_RE = re.compile(r"^cmloop_(.+)\.dat$")
LOOPS = ("bp", "lp")


class MeasureError(Exception):
    """A figure could not be measured; the message says why."""


# --------------------------------------------------------------------------
# wrdata reader


class WrData:
    """One wrdata file: the scale and its vectors, real or complex."""

    def __init__(self, path: Path, scale: str, vectors: dict[str, np.ndarray]):
        self.path = path
        self.scale_name = scale
        self.vectors = vectors  # lower-case name -> array, the scale included

    @property
    def scale(self) -> np.ndarray:
        return self.vectors[self.scale_name]

    def real(self, name: str) -> np.ndarray:
        v = self._get(name)
        if np.iscomplexobj(v):
            raise MeasureError(f"{self.path}: column {name!r} is complex, expected a real vector")
        return v

    def complex(self, name: str) -> np.ndarray:
        v = self._get(name)
        if not np.iscomplexobj(v):
            raise MeasureError(
                f"{self.path}: column {name!r} is real, expected a complex vector "
                "(two columns, real and imaginary, under one name)")
        return v

    def _get(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.vectors:
            have = " ".join(self.vectors) or "(none)"
            raise MeasureError(f"{self.path}: missing column {name!r} (columns: {have})")
        return self.vectors[key]


def _layout(names: list[str], ncols: int, path: Path) -> list[tuple[str, int, bool]]:
    """Map header names onto columns: (name, first column, is complex).

    ngspice 45 writes a complex vector as two columns, real and imaginary,
    and repeats its name over both; a real vector has one column and one
    name. A file whose header names each vector once is also taken, but only
    in the two unambiguous forms: all real (n names, n columns) or the scale
    followed by complex vectors only (n names, 1 + 2*(n-1) columns).
    """
    if ncols == len(names):
        out: list[tuple[str, int, bool]] = [(names[0], 0, False)]
        i = 1
        while i < len(names):
            nm = names[i]
            if i + 1 < len(names) and names[i + 1] == nm:
                if i + 2 < len(names) and names[i + 2] == nm:
                    raise MeasureError(f"{path}: header repeats {nm!r} more than twice")
                out.append((nm, i, True))
                i += 2
            else:
                out.append((nm, i, False))
                i += 1
    elif len(names) >= 2 and ncols == 1 + 2 * (len(names) - 1):
        out = [(names[0], 0, False)] + [(nm, 1 + 2 * k, True) for k, nm in enumerate(names[1:])]
    else:
        raise MeasureError(
            f"{path}: {len(names)} names in the header but {ncols} numeric columns; "
            "expected n names and n columns (ngspice writes a complex vector's name "
            "over both of its columns) or 1 + 2*(n-1) columns")
    seen: set[str] = set()
    for nm, _, _ in out:
        if nm in seen:
            hint = " (write it with `set wr_singlescale`)" if nm == names[0] else ""
            raise MeasureError(f"{path}: column {nm!r} appears twice in the header{hint}")
        seen.add(nm)
    return out


def read_wrdata(path: Path, scale: str, min_rows: int = 2) -> WrData:
    """Read an ngspice wrdata file whose first column is `scale`.

    Blank lines are skipped. Every other line must hold the same number of
    finite numbers; the scale must not decrease (time) or must strictly
    increase and be positive (frequency).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"{path}: cannot read: {e}") from e
    lines = text.splitlines()
    head = 0
    while head < len(lines) and not lines[head].strip():
        head += 1
    if head == len(lines):
        raise MeasureError(f"{path}: empty file")
    names = [n.lower() for n in lines[head].split()]
    if names[0] != scale:
        raise MeasureError(
            f"{path}: first column is {names[0]!r}, expected the scale {scale!r} "
            "(header line missing? write with `set wr_vecnames` and `set wr_singlescale`)")
    rows: list[list[float]] = []
    ncols = None
    for lineno, line in enumerate(lines[head + 1:], start=head + 2):
        toks = line.split()
        if not toks:
            continue
        if ncols is None:
            ncols = len(toks)
        elif len(toks) != ncols:
            raise MeasureError(f"{path}:{lineno}: {len(toks)} numbers, expected {ncols}")
        try:
            row = [float(t) for t in toks]
        except ValueError:
            raise MeasureError(f"{path}:{lineno}: not a line of numbers: {line.strip()[:80]!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise MeasureError(f"{path}:{lineno}: NaN or infinite value: {line.strip()[:80]!r}")
        rows.append(row)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least {min_rows}")
    assert ncols is not None
    data = np.asarray(rows, dtype=float)
    vectors: dict[str, np.ndarray] = {}
    for nm, col, cplx in _layout(names, ncols, path):
        vectors[nm] = data[:, col] + 1j * data[:, col + 1] if cplx else data[:, col]
    s = vectors[scale]
    ds = np.diff(s)
    if scale == "frequency":
        if s[0] <= 0 or np.any(ds <= 0):
            raise MeasureError(f"{path}: frequency must be positive and strictly increasing")
    elif np.any(ds < 0):
        k = int(np.argmax(ds < 0))
        raise MeasureError(f"{path}: {scale} decreases after row {k + 1} "
                           "(more than one analysis in the file?)")
    return WrData(path, scale, vectors)


# --------------------------------------------------------------------------
# transient spectra


def window_spectrum(t: np.ndarray, ys: list[np.ndarray], freqs, window_s: float = WINDOW_S):
    """Complex amplitudes (peak) of each signal at each frequency.

    The last `window_s` of the record is resampled linearly onto a uniform
    grid, weighted with a periodic Hann window, and correlated with
    exp(-j*2*pi*f*t) at exactly each f. Tones on the 1/window_s grid are
    coherent and do not leak into one another two or more grid lines apart.
    Returns an array [signal, frequency].
    """
    # drop repeated time points, keeping the later sample
    keep = np.append(np.diff(t) > 0, True)
    t = t[keep]
    ys = [y[keep] for y in ys]
    span = t[-1] - t[0]
    if span < window_s * (1 - 1e-9):
        raise MeasureError(f"record spans {span * 1e6:.4g} us, shorter than the "
                           f"{window_s * 1e6:.4g} us window")
    t1 = t[-1]
    t0 = t1 - window_s
    inside = int(np.count_nonzero(t >= t0))
    n = int(min(MAX_POINTS, max(MIN_POINTS, 2 * inside)))
    tau = np.arange(n) * (window_s / n)
    w = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    out = np.empty((len(ys), len(freqs)), dtype=complex)
    for i, y in enumerate(ys):
        yu = np.interp(t0 + tau, t, y)
        for k, f in enumerate(freqs):
            out[i, k] = 2.0 * np.sum(w * yu * np.exp(-2j * np.pi * f * tau)) / np.sum(w)
    return out


def _peak(y: np.ndarray) -> float:
    return float(np.max(np.abs(y - np.mean(y))))


def _require_tone(amp: float, ref: float, what: str) -> None:
    if not amp > ABSENT * ref or amp <= 0:
        raise MeasureError(f"{what}: no tone found ({amp:.3g} V against a {ref:.3g} V peak)")


def measure_tone(d: Path) -> dict[str, float]:
    f = read_wrdata(d / "tone.dat", "time")
    t, vin, vout = f.scale, f.real("vin"), f.real("vout")
    try:
        x = np.abs(window_spectrum(t, [vin, vout], [TONE_F, TONE_F2]))
    except MeasureError as e:
        raise MeasureError(f"{f.path}: {e}") from None
    gains = []
    for k, fr in enumerate((TONE_F, TONE_F2)):
        _require_tone(x[0, k], _peak(vin), f"{f.path}: vin at {fr / 1e6:g} MHz")
        _require_tone(x[1, k], _peak(vout), f"{f.path}: vout at {fr / 1e6:g} MHz")
        gains.append(20 * math.log10(x[1, k] / x[0, k]))
    return {"gain_db": gains[0], "reject_db": gains[0] - gains[1]}


def measure_im3(d: Path) -> dict[str, float]:
    f = read_wrdata(d / "im3.dat", "time")
    t, vout = f.scale, f.real("vout")
    try:
        a17, a19, a21, a23 = np.abs(window_spectrum(t, [vout], IM3_FREQS)[0])
    except MeasureError as e:
        raise MeasureError(f"{f.path}: {e}") from None
    ref = _peak(vout)
    _require_tone(a19, ref, f"{f.path}: vout at 19 MHz")
    _require_tone(a21, ref, f"{f.path}: vout at 21 MHz")
    a1 = min(a19, a21)
    a3 = max(a17, a23)
    if not a3 > 0:
        raise MeasureError(f"{f.path}: third-order products are exactly zero")
    return {"im3_dbc": 20 * math.log10(a3 / a1), "a1_mv": a1 * 1e3}


# --------------------------------------------------------------------------
# common-mode loops: Tian's double injection


def loop_gain(vx, vy, ix, iy):
    """Loop gain T from the voltage- and current-injection runs.

    x: load side of the break (feeds the forward path); y: driving side (returns).
    Tv = -vy/vx (voltage run); Ti = -iy/ix (current run; ix from the junction into x, iy from y into the junction).
    """
    tv = -np.asarray(vy) / np.asarray(vx)
    ti = -np.asarray(iy) / np.asarray(ix)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq: np.ndarray, t: np.ndarray) -> tuple[float, float]:
    """Phase margin (deg) and unity-gain frequency (Hz) of loop gain T(f).

    The phase is unwrapped from the lowest frequency, where T must be large
    with arg(T) within 90 degrees of 0 (negative feedback as 1/(1+T)). At the
    first point where |T| falls through 1, log|T| and the phase are
    interpolated linearly in log frequency; PM = 180 + arg(T) there.
    """
    mag = np.abs(t)
    if not np.all(mag > 0):
        raise MeasureError("loop gain is zero at some frequency")
    ph = np.degrees(np.unwrap(np.angle(t)))
    if mag[0] < 1:
        raise MeasureError(f"|T| = {mag[0]:.3g} at the lowest frequency ({freq[0]:.3g} Hz), "
                           "never falls through 1")
    if abs(ph[0]) > 90:
        raise MeasureError(
            f"arg(T) = {ph[0]:.1f} deg at the lowest frequency ({freq[0]:.3g} Hz), "
            "not near 0: positive feedback, swapped x/y or current sign, or a sweep "
            "that starts above the loop's poles")
    below = np.nonzero(mag < 1)[0]
    if below.size == 0:
        raise MeasureError(f"|T| stays above 1 up to {freq[-1]:.3g} Hz (min |T| {mag.min():.3g})")
    k = int(below[0]) - 1
    lm0, lm1 = math.log(mag[k]), math.log(mag[k + 1])
    u = lm0 / (lm0 - lm1)
    lf = math.log(freq[k]) + u * (math.log(freq[k + 1]) - math.log(freq[k]))
    phc = ph[k] + u * (ph[k + 1] - ph[k])
    return 180.0 + phc, math.exp(lf)


def cmloop_files(d: Path) -> dict[int, Path]:
    if not d.is_dir():
        raise MeasureError(f"{d}: no such directory")
    files: dict[int, Path] = {}
    for p in sorted(d.glob("cmloop_*.dat")):
        m = CMLOOP_RE.match(p.name)
        code = m.group(1) if m else ""
        if not code.isdigit():
            raise MeasureError(f"{p}: trim code {code!r} in the name is not a number")
        if int(code) in files:
            raise MeasureError(f"{p}: trim code {int(code)} also in {files[int(code)].name}")
        files[int(code)] = p
    if not files:
        raise MeasureError(f"{d}: no cmloop_CODE.dat files")
    return files


def measure_cmloop(d: Path) -> tuple[dict[str, float], list[str]]:
    """Phase margin of each loop, the worst over all codes' files.

    Returns the figures measured and the errors; a loop with an error in any
    code's file gets no figures.
    """
    files = cmloop_files(d)
    data = {code: read_wrdata(p, "frequency") for code, p in sorted(files.items())}
    figures: dict[str, float] = {}
    errors: list[str] = []
    for loop in LOOPS:
        results: list[tuple[float, float, int]] = []
        errs = []
        for code, f in data.items():
            try:
                q = [f.complex(f"{n}_{loop}") for n in ("vx", "vy", "ix", "iy")]
            except MeasureError as e:
                errs.append(str(e))
                continue
            try:
                with np.errstate(divide="ignore", invalid="ignore"):
                    t = loop_gain(*q)
                if not np.all(np.isfinite(t)):
                    raise MeasureError("loop gain not finite (vx, ix or Tv+Ti+2 is zero)")
                pm, ugf = phase_margin(f.scale, t)
            except MeasureError as e:
                errs.append(f"{f.path}: {loop} loop: {e}")
                continue
            results.append((pm, ugf, code))
            print(f"{PROG}: note: {loop} loop, code {code}: pm {pm:.2f} deg, "
                  f"ugf {ugf / 1e6:.4g} MHz", file=sys.stderr)
        if errs:
            errors.extend(errs)
            continue
        pm, ugf, code = min(results)
        figures[f"pm_{loop}_deg"] = pm
        figures[f"ugf_{loop}_mhz"] = ugf / 1e6
    return figures, errors


# --------------------------------------------------------------------------
# start-up and common-mode steps

# settled levels are taken over the last microsecond of a record or segment
FINAL_S = 1.0e-6
# one-cycle windows of the tone, sampled at this many points a cycle
CYCLE_POINTS = 64
# an output tone weaker than this fraction of the input tone is a dead path
MIN_TONE_GAIN = 0.1
# an input common-mode step smaller than this is no step
MIN_CM_STEP = 0.01


def clip(t: np.ndarray, y: np.ndarray, start: float, stop: float) -> tuple[np.ndarray, np.ndarray]:
    """The part of y between start and stop, with interpolated end points."""
    m = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[m], [stop]))
    yy = np.concatenate(([np.interp(start, t, y)], y[m], [np.interp(stop, t, y)]))
    return tt, yy


def mean_over(t: np.ndarray, y: np.ndarray, start: float, stop: float) -> float:
    """Time average of y over [start, stop] (trapezoids, linear in between)."""
    tt, yy = clip(t, y, start, stop)
    if stop <= start:
        return float(yy[-1])
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (stop - start))


def final_value(t: np.ndarray, y: np.ndarray, t_from: float) -> float:
    """Time average of y over [t_from, t[-1]]."""
    return mean_over(t, y, t_from, float(t[-1]))


def settle_time(t: np.ndarray, y: np.ndarray, band: float, t_final: float,
                final: float | None = None) -> tuple[float | None, float]:
    """Last time y enters and then stays within band of its final value.

    The final value is the mean over [t_final, end] unless given; a sample
    there outside the band is an error. The entry is interpolated linearly
    between the last sample outside the band and the next one. Returns
    (time, final value); the time is None if y never leaves the band.
    """
    fin = final_value(t, y, t_final) if final is None else final
    e = y - fin
    out = np.nonzero(np.abs(e) > band)[0]
    if out.size == 0:
        return None, fin
    i = int(out[-1])
    if i == len(t) - 1 or t[i] >= t_final:
        worst = float(np.max(np.abs(e[t >= t_final])))
        raise MeasureError(f"not settled: {worst:.4g} V from its final value {fin:.6g} V "
                           f"in the last {(t[-1] - t_final) * 1e6:.3g} us (band {band:.4g} V)")
    edge = math.copysign(band, e[i])
    tc = t[i] + (edge - e[i]) / (e[i + 1] - e[i]) * (t[i + 1] - t[i])
    return float(tc), fin


def cycle_tone(t: np.ndarray, y: np.ndarray, freq: float, points: int = CYCLE_POINTS):
    """Mean and tone amplitude (peak) of y over one whole cycle of freq.

    y is resampled linearly at the midpoints of a grid of 1/(points*freq)
    steps from t[0], and there is one window ending at each grid point after
    the first cycle. A steady tone gives exactly its amplitude and adds
    nothing to the mean. A mean that drifts at s volts a second moves the
    amplitude by up to s/(pi*freq). Returns (window end times, means,
    amplitudes).
    """
    keep = np.append(np.diff(t) > 0, True)
    t, y = t[keep], y[keep]
    step = 1.0 / (freq * points)
    count = int(math.floor((t[-1] - t[0]) / step * (1 + 1e-12)))
    if count < points:
        raise MeasureError(f"record spans {(t[-1] - t[0]) * 1e9:.4g} ns, "
                           f"shorter than one cycle at {freq / 1e6:g} MHz")
    mid = t[0] + (np.arange(count) + 0.5) * step
    yu = np.interp(mid, t, y)
    plain = np.concatenate(([0.0], np.cumsum(yu)))
    turned = np.concatenate(([0.0], np.cumsum(yu * np.exp(-2j * np.pi * freq * mid))))
    ends = t[0] + np.arange(points, count + 1) * step
    mean = (plain[points:] - plain[:-points]) / points
    amp = 2.0 * np.abs(turned[points:] - turned[:-points]) / points
    return ends, mean, amp


def tone_through(t: np.ndarray, vin: np.ndarray, vout: np.ndarray, stop: float) -> tuple[float, float]:
    """Input and output amplitudes at the tone over the microsecond before stop.

    Fails if the input carries no tone or the output tone is below
    MIN_TONE_GAIN of it.
    """
    ti, yi = clip(t, vin, t[0], stop)
    _, yo = clip(t, vout, t[0], stop)
    x_in, x_out = np.abs(window_spectrum(ti, [yi, yo], [TONE_F], FINAL_S))[:, 0]
    _require_tone(x_in, _peak(yi), f"vin at {TONE_F / 1e6:g} MHz")
    if not x_out >= MIN_TONE_GAIN * x_in:
        raise MeasureError(
            f"dead signal path: {x_out * 1e3:.3g} mV at {TONE_F / 1e6:g} MHz at the output "
            f"against {x_in * 1e3:.3g} mV at the input, in the microsecond before "
            f"{stop * 1e6:.4g} us (at least {MIN_TONE_GAIN:g} times needed)")
    return float(x_in), float(x_out)


def record_settling(path: Path, start: float, band: float, tone_band: float) -> dict[str, float]:
    """Settling of one record after start: both common modes, the output offset and the tone.

    The output offset and the tone's amplitude are taken over one-cycle
    windows; the tone settles within tone_band of its amplitude over the last
    microsecond, the rest within band volts of their means there.
    """
    f = read_wrdata(path, "time")
    t = f.scale
    signals = {n: f.real(n) for n in ("vcm_bp", "vcm_lp", "vcm_gate", "vin", "vout")}
    t_final = t[-1] - FINAL_S
    if not t[0] <= start < t_final:
        raise MeasureError(
            f"{f.path}: record too short: start {start * 1e6:.4g} us must lie between "
            f"the start ({t[0] * 1e6:.4g} us) and the last microsecond ({t_final * 1e6:.4g} us on)")

    try:
        x_in, x_out = tone_through(t, signals["vin"], signals["vout"], float(t[-1]))
        ends, offset, amp = cycle_tone(t, signals["vout"], TONE_F)
    except MeasureError as e:
        raise MeasureError(f"{f.path}: {e}") from None

    # each signal's entry into its band for good
    checks = [
        ("vcm_bp", t, signals["vcm_bp"], band, None),
        ("vcm_lp", t, signals["vcm_lp"], band, None),
        ("output offset", ends, offset, band, None),
        ("output tone", ends, amp, tone_band * x_out, x_out),
    ]
    last = start
    for name, scale, y, width, final in checks:
        try:
            tc, fin = settle_time(scale, y, width, t_final, final)
        except MeasureError as e:
            raise MeasureError(f"{f.path}: {name}: {e}") from None
        when = "never leaves its band" if tc is None else f"settles at {tc * 1e6:.4g} us"
        print(f"{PROG}: note: {f.path.name}: {name} {when}, final {fin:.6g} V", file=sys.stderr)
        if tc is not None:
            last = max(last, tc)

    return {
        "settle_us": (last - start) * 1e6,
        "gate_cm_v": final_value(t, signals["vcm_gate"], t_final),
        "tone_gain_db": 20 * math.log10(x_out / x_in),
    }


def measure_startup(d: Path, ramp_end: float, band: float, tone_band: float,
                    wake_at: float | None = None) -> dict[str, float]:
    """Settling after the supply ramp and, with wake_at, after the fall of pd.

    startup.dat holds the supply ramp, wakeup.dat the wake-up with the supply
    already up; settle_us is the worse of the two.
    """
    ramp = record_settling(d / "startup.dat", ramp_end, band, tone_band)
    if wake_at is None:
        return ramp
    wake = record_settling(d / "wakeup.dat", wake_at, band, tone_band)
    return {
        "settle_us": max(ramp["settle_us"], wake["settle_us"]),
        "ramp_settle_us": ramp["settle_us"],
        "wake_settle_us": wake["settle_us"],
        "gate_cm_v": ramp["gate_cm_v"],
        "tone_gain_db": ramp["tone_gain_db"],
        "wake_tone_gain_db": wake["tone_gain_db"],
    }


def measure_cmstep(d: Path, steps: list[float], tone_band: float) -> dict[str, float]:
    """The tone's recovery after each input common-mode step.

    Each step's segment runs to the next step or the record's end. The tone
    settles within tone_band of its amplitude over the segment's last
    microsecond; the common-mode excursions are taken from the mean over the
    microsecond before the step.
    """
    f = read_wrdata(d / "cmstep.dat", "time")
    t = f.scale
    signals = {n: f.real(n) for n in ("vcm_in", "vcm_gate", "vcm_bp", "vin", "vout")}
    if not steps or any(b <= a for a, b in zip(steps, steps[1:])):
        raise MeasureError("step times must be given in increasing order")
    stops = steps[1:] + [float(t[-1])]
    if steps[0] - FINAL_S < t[0] or any(stop - FINAL_S <= start for start, stop in zip(steps, stops)):
        raise MeasureError(
            f"{f.path}: record too short: every step needs a microsecond before it and after it "
            f"within the record ({t[0] * 1e6:.4g} to {t[-1] * 1e6:.4g} us)")

    try:
        ends, _, amp = cycle_tone(t, signals["vout"], TONE_F)
        _, before_tone = tone_through(t, signals["vin"], signals["vout"], steps[0])
    except MeasureError as e:
        raise MeasureError(f"{f.path}: {e}") from None
    figures = {"tone0_mv": before_tone * 1e3}

    worst = 0.0
    for n, (start, stop) in enumerate(zip(steps, stops), start=1):
        where = f"{f.path}: step {n} at {start * 1e6:.4g} us"

        # the input really steps here
        cm_before = mean_over(t, signals["vcm_in"], start - FINAL_S, start)
        cm_after = mean_over(t, signals["vcm_in"], stop - FINAL_S, stop)
        if not abs(cm_after - cm_before) >= MIN_CM_STEP:
            raise MeasureError(f"{where}: input common mode moves only "
                               f"{(cm_after - cm_before) * 1e3:.3g} mV")

        # tone back within its band
        try:
            _, tone = tone_through(t, signals["vin"], signals["vout"], stop)
            inside = (ends > start) & (ends <= stop)
            tc, _ = settle_time(ends[inside], amp[inside], tone_band * tone, stop - FINAL_S, tone)
        except MeasureError as e:
            raise MeasureError(f"{where}: output tone: {e}") from None
        settle = 0.0 if tc is None else tc - start
        worst = max(worst, settle)
        figures[f"settle{n}_us"] = settle * 1e6
        figures[f"tone{n}_mv"] = tone * 1e3

        # common-mode excursions, signed
        for name in ("bp", "gate"):
            y = signals[f"vcm_{name}"]
            level = mean_over(t, y, start - FINAL_S, start)
            _, part = clip(t, y, start, stop)
            deviation = part - level
            figures[f"{name}_peak{n}_mv"] = float(deviation[np.argmax(np.abs(deviation))]) * 1e3

        print(f"{PROG}: note: step {n}: input common mode {cm_before:.4g} V to {cm_after:.4g} V",
              file=sys.stderr)

    figures["settle_us"] = worst * 1e6
    return figures


# --------------------------------------------------------------------------
# command line


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def _steps(text: str) -> list[float]:
    try:
        values = [float(x) for x in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of times: {text!r}") from None
    if not all(math.isfinite(x) for x in values):
        raise argparse.ArgumentTypeError(f"not a list of finite times: {text!r}")
    return values


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog=PROG, description=__doc__.split("\n\n")[0])
    ap.add_argument("kind", choices=("tone", "im3", "cmloop", "startup", "cmstep"))
    ap.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    ap.add_argument("--ramp-end", type=float, metavar="SECONDS",
                    help="startup: end of the supply ramp")
    ap.add_argument("--wake-at", type=float, metavar="SECONDS",
                    help="startup: fall of pd in wakeup.dat, which is then measured too")
    ap.add_argument("--band", type=float, default=0.005, metavar="VOLTS",
                    help="startup: settling band either side of the final value (default 0.005)")
    ap.add_argument("--tone-band", type=float, default=0.01, metavar="FRACTION",
                    help="startup, cmstep: settling band of the tone's amplitude (default 0.01)")
    ap.add_argument("--steps", type=_steps, metavar="SECONDS,...",
                    help="cmstep: start of each input common-mode step")
    a = ap.parse_args(argv)

    d = a.dir if a.dir is not None else os.environ.get("SIGNOFF_DIR")
    if not d:
        print(f"{PROG}: error: no run folder: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    d = Path(d)
    usage = []
    if a.kind == "startup":
        if a.ramp_end is None or not math.isfinite(a.ramp_end):
            usage.append("startup needs --ramp-end SECONDS")
        if a.wake_at is not None and not math.isfinite(a.wake_at):
            usage.append("--wake-at must be a finite time")
        if not (math.isfinite(a.band) and a.band > 0):
            usage.append("--band must be a positive number of volts")
    else:
        if a.ramp_end is not None:
            usage.append("--ramp-end applies to startup only")
        if a.wake_at is not None:
            usage.append("--wake-at applies to startup only")
    if a.kind == "cmstep":
        if a.steps is None:
            usage.append("cmstep needs --steps SECONDS,...")
    elif a.steps is not None:
        usage.append("--steps applies to cmstep only")
    if not (math.isfinite(a.tone_band) and 0 < a.tone_band < 1):
        usage.append("--tone-band must be a fraction between 0 and 1")
    if usage:
        for u in usage:
            print(f"{PROG}: error: {u}", file=sys.stderr)
        return 2

    errors: list[str] = []
    figures: dict[str, float] = {}
    try:
        if a.kind == "tone":
            figures = measure_tone(d)
        elif a.kind == "im3":
            figures = measure_im3(d)
        elif a.kind == "cmloop":
            figures, errors = measure_cmloop(d)
        elif a.kind == "startup":
            figures = measure_startup(d, a.ramp_end, a.band, a.tone_band, a.wake_at)
        else:
            figures = measure_cmstep(d, a.steps, a.tone_band)
    except MeasureError as e:
        errors = [str(e)]
        figures = {}
    for name, value in figures.items():
        if not math.isfinite(value):
            errors.append(f"{name}: measured value is not finite")
            continue
        print(f"{name} = {_fmt(value)}")
    for e in errors:
        print(f"{PROG}: error: {a.kind}: {e}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
