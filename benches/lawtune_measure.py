"""Measurements on lawtune simulation results (numpy only)."""
import math
import os
import re
from collections.abc import Mapping
from typing import NamedTuple

import numpy as np

NOT_DECAYING = 1e6
HALF_POWER_DB = 10 * math.log10(2)

# ngspice's notes of an operating point that Newton's method alone did not find: gmin stepping (dynamic, true or
# spice3's), source stepping and the transient operating point, with their steps' lines
OP_NOTE = re.compile(r"(?im)^.*(gmin step|trying gmin|source step|supplies reduced|transient op).*$")
# of those, the notes of a fallback beyond a completed gmin stepping, or of none that completed
FALLBACK = re.compile(r"(?i)gmin stepping failed|source stepping|transient op")
# where each analysis of a batch run starts, and the line that it prints once it has finished
ANALYSIS_START = re.compile(r"Doing analysis at TEMP")
ANALYSIS_END = re.compile(r"No\. of Data Rows")


class BandPass(NamedTuple):
    fc: float
    q: float
    gain_db: float


class Intermod(NamedTuple):
    im3_dbc: float
    a1: float
    a2: float
    a_low: float
    a_high: float


def _real(values, name, length=None, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a real array") from error
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name}: need a 1-D array of at least {minimum} points")
    if length is not None and array.size != length:
        raise ValueError(f"{name}: {array.size} points, expected {length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: non-finite values")
    return array


def _complex(values, name, length):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a complex array") from error
    if array.ndim != 1 or array.size != length:
        raise ValueError(f"{name}: {array.size} points, expected {length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: non-finite values")
    return array


def _time(values, name="t"):
    t = _real(values, name)
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{name}: not increasing")
    return t


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a number") from error
    if not math.isfinite(number):
        raise ValueError(f"{name}: not finite")
    return number


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _unique_time(t, v):
    # ngspice can repeat a time point at a breakpoint; keep the last sample
    keep = np.append(np.diff(t) > 0, True)
    return t[keep], v[keep]


def read_wrdata(path, columns):
    """Scale and named vectors of an ngspice wrdata file.

    Expects `set wr_singlescale` and `set wr_vecnames`: a header line with the
    scale name and vector names, one scale column, one column per real vector
    and two adjacent equally named columns (real, imaginary) per complex one.
    Returns (scale, {name: array}); complex vectors come back complex.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error
    if len(lines) < 2:
        raise ValueError(f"{path}: no header and data")
    header = [name.lower() for name in lines[0]]
    if _is_number(header[0]):
        raise ValueError(f"{path}: no vector names (set wr_vecnames)")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: non-numeric field") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    vectors = {}
    for name in columns:
        places = [k for k, entry in enumerate(header) if k > 0 and entry == name.lower()]
        if not places:
            raise ValueError(f"{path}: no column {name!r}")
        if len(places) == 1:
            vectors[name] = data[:, places[0]]
        elif len(places) == 2 and places[1] == places[0] + 1:
            vectors[name] = data[:, places[0]] + 1j * data[:, places[1]]
        else:
            raise ValueError(f"{path}: column {name!r} is ambiguous")
    return data[:, 0], vectors


def _vertex(x, y):
    """Vertex of the parabola through three points."""
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        raise ValueError("peak is not a maximum")
    xv = -b / (2 * a)
    return xv, c - b * b / (4 * a)


def _crossing(x, y, level, start, step):
    """x where y first drops below level walking from start by step (+1 or -1)."""
    k = start
    while 0 <= k + step < len(y):
        if y[k + step] < level:
            return x[k] + (level - y[k]) * (x[k + step] - x[k]) / (y[k + step] - y[k])
        k += step
    return None


def _response(freq, values, name):
    """Checked frequency sweep and complex response, with its magnitude."""
    freq = _real(freq, "freq", minimum=5)
    values = _complex(values, name, freq.size)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq: not positive and increasing")
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise ValueError(f"{name}: zero magnitude")
    return freq, values, magnitude


def bandpass(freq, h):
    """Centre frequency, Q and peak gain of a bandpass response.

    fc: vertex of a parabola through the three points around the peak of
    dB vs log f; q = fc / (f_high - f_low), the -3 dB points interpolated
    linearly in dB vs log f; gain_db: the parabola's peak. Needs at
    least 3 points within the -3 dB band.
    """
    freq, h, magnitude = _response(freq, h, "h")
    x = np.log10(freq)
    db = 20 * np.log10(magnitude)
    peak = int(np.argmax(db))
    if peak in (0, freq.size - 1):
        raise ValueError("peak at the edge of the sweep")
    xc, gain_db = _vertex(x[peak - 1:peak + 2], db[peak - 1:peak + 2])
    level = gain_db - HALF_POWER_DB
    if np.count_nonzero(db >= level) < 3:
        raise ValueError("fewer than 3 points within the -3 dB band")
    x_low = _crossing(x, db, level, peak, -1)
    x_high = _crossing(x, db, level, peak, +1)
    if x_low is None or x_high is None:
        raise ValueError("-3 dB point outside the sweep")
    fc = 10 ** xc
    return BandPass(float(fc), float(fc / (10 ** x_high - 10 ** x_low)), float(gain_db))


def _resample(t, v, start, step, count):
    """Cubic (4-point Lagrange) interpolation of v(t) at start + k step."""
    grid = start + step * np.arange(count)
    index = np.clip(np.searchsorted(t, grid, side="right") - 2, 0, t.size - 4)
    points = index[:, None] + np.arange(4)[None, :]
    tk = t[points]
    vk = v[points]
    result = np.zeros_like(grid)
    for j in range(4):
        weight = np.ones_like(grid)
        for m in range(4):
            if m != j:
                weight *= (grid - tk[:, m]) / (tk[:, j] - tk[:, m])
        result += weight * vk[:, j]
    return grid, result


def _amplitude(t, v, f):
    return 2 * abs(np.mean(v * np.exp(-2j * math.pi * f * t)))


def im3(t, v, f1, f2, t_start):
    """Two-tone third-order intermodulation, in dBc, and the four amplitudes.

    The record from t_start is cut to the longest span that is a whole
    number of periods of f2 - f1 and of f1 (so every tone has a whole number
    of cycles); a non-uniform time step is resampled onto a uniform grid of
    the median step by cubic interpolation. Single-bin DFT at f1, f2,
    2 f1 - f2 and 2 f2 - f1. im3_dbc: the larger IM3 product relative to
    the mean of the two fundamentals.
    """
    t = _time(t)
    v = _real(v, "v", t.size)
    f1 = _scalar(f1, "f1")
    f2 = _scalar(f2, "f2")
    t_start = _scalar(t_start, "t_start")
    if f1 <= 0 or f2 <= 0 or f1 == f2:
        raise ValueError("f1, f2: need two distinct positive tones")
    spacing = abs(f2 - f1)
    t, v = _unique_time(t, v)
    if not t[0] <= t_start < t[-1] or t.size < 4:
        raise ValueError("t_start: outside the record")
    periods = int(math.floor((t[-1] - t_start) * spacing * (1 + 1e-9)))
    while periods >= 1:
        cycles = f1 * periods / spacing
        if abs(cycles - round(cycles)) < 1e-6 * max(1.0, cycles):
            break
        periods -= 1
    if periods < 1:
        raise ValueError("record shorter than one coherent period of f2 - f1")
    span = periods / spacing
    first = int(np.searchsorted(t, t_start))
    steps = np.diff(t[first:])
    step = float(np.median(steps)) if steps.size else math.inf
    f_max = 2 * max(f1, f2) - min(f1, f2)
    if step * f_max > 0.125:
        raise ValueError("time step too coarse for the highest IM3 product")
    count = int(round(span / step))
    uniform = (np.ptp(steps) <= 1e-6 * step and abs(t[first] - t_start) <= 1e-6 * step
               and abs(count * step - span) <= 1e-6 * step and first + count <= t.size)
    if uniform:
        t, v = t[first:first + count], v[first:first + count]
    else:
        t, v = _resample(t, v, t_start, span / count, count)
    a1 = _amplitude(t, v, f1)
    a2 = _amplitude(t, v, f2)
    a_low = _amplitude(t, v, 2 * f1 - f2)
    a_high = _amplitude(t, v, 2 * f2 - f1)
    if a1 == 0 or a2 == 0:
        raise ValueError("no fundamental in the record")
    if max(a_low, a_high) == 0:
        raise ValueError("IM3 products exactly zero")
    im3_dbc = 20 * math.log10(max(a_low, a_high) / ((a1 + a2) / 2))
    return Intermod(float(im3_dbc), float(a1), float(a2), float(a_low), float(a_high))


def cal_time(t, done, t_release, threshold):
    """Time in us from t_release to the first rise of done through threshold."""
    t = _time(t)
    done = _real(done, "done", t.size)
    t_release = _scalar(t_release, "t_release")
    threshold = _scalar(threshold, "threshold")
    if not t[0] <= t_release < t[-1]:
        raise ValueError("t_release: outside the record")
    if np.interp(t_release, t, done) >= threshold:
        raise ValueError("done already high at release")
    rising = np.flatnonzero((t[1:] > t_release) & (done[:-1] < threshold)
                            & (done[1:] >= threshold))
    if not rising.size:
        raise ValueError("done never rises through the threshold")
    k = rising[0]
    t_cross = t[k] + (threshold - done[k]) * (t[k + 1] - t[k]) / (done[k + 1] - done[k])
    return float((max(t_cross, t_release) - t_release) * 1e6)


def average_power(t, i_supply, v_supply, t_start, t_end):
    """Mean supply power in mW over [t_start, t_end], trapezoid rule.

    i_supply is the ngspice current of the supply source, i(vdd): positive
    from the + node through the source, so a supply that delivers power reads
    negative and the returned power drawn from it is positive.
    """
    t = _time(t)
    i_supply = _real(i_supply, "i_supply", t.size)
    v_supply = np.broadcast_to(np.asarray(v_supply, dtype=float), t.shape)
    if not np.all(np.isfinite(v_supply)):
        raise ValueError("v_supply: non-finite values")
    t_start = _scalar(t_start, "t_start")
    t_end = _scalar(t_end, "t_end")
    if not t[0] <= t_start < t_end <= t[-1]:
        raise ValueError("window outside the record or empty")
    power = -v_supply * i_supply
    inside = (t > t_start) & (t < t_end)
    tw = np.concatenate(([t_start], t[inside], [t_end]))
    pw = np.concatenate(([np.interp(t_start, t, power)], power[inside],
                         [np.interp(t_end, t, power)]))
    energy = np.sum((pw[1:] + pw[:-1]) / 2 * np.diff(tw))
    return float(energy / (t_end - t_start) * 1e3)


def _extrema(t, v):
    """Alternating local maxima and minima, each refined by a parabola."""
    slope = np.sign(np.diff(v))
    moving = np.flatnonzero(slope)
    turns = moving[:-1][slope[moving[:-1]] != slope[moving[1:]]] + 1
    times, values, kinds = [], [], []
    for k in turns:
        kind = int(slope[k - 1])
        try:
            offset, top = _vertex(t[k - 1:k + 2] - t[k], kind * v[k - 1:k + 2])
            offset = min(max(offset, t[k - 1] - t[k]), t[k + 1] - t[k])
        except ValueError:
            offset, top = 0.0, kind * v[k]
        if kinds and kinds[-1] == kind:
            if top <= kind * values[-1]:
                continue
            times.pop(), values.pop(), kinds.pop()
        times.append(t[k] + offset)
        values.append(kind * top)
        kinds.append(kind)
    return np.array(times), np.array(values), np.array(kinds)


def ring_q(t, v, t_start):
    """Q of a free ring-down, v ~ c + exp(-alpha t) sin(2 pi f t).

    alpha: straight-line fit of the log of the swings between successive
    extrema vs time (independent of the offset c); f: zero crossings of
    v - c, c estimated from successive extrema. q_ring = pi f / alpha.
    Returns 1e6, meaning not decaying, when alpha <= 0 (a sustained or
    growing oscillation); results are capped at 1e6.
    """
    t = _time(t)
    v = _real(v, "v", t.size)
    t_start = _scalar(t_start, "t_start")
    t, v = _unique_time(t, v)
    select = t >= t_start
    if np.count_nonzero(select) < 8:
        raise ValueError("t_start: too few samples after it")
    t, v = t[select], v[select]
    times, values, kinds = _extrema(t, v)
    if np.count_nonzero(kinds == 1) < 4:
        raise ValueError("fewer than 4 peaks after t_start")
    swings = np.abs(np.diff(values))
    if np.any(swings == 0):
        raise ValueError("flat extrema")
    middles = (times[1:] + times[:-1]) / 2
    alpha = -np.polyfit(middles, np.log(swings), 1)[0]
    if alpha <= 0:
        return NOT_DECAYING
    # offset from three successive extrema of a geometric decay
    curvature = values[:-2] + values[2:] - 2 * values[1:-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        estimates = (values[:-2] * values[2:] - values[1:-1] ** 2) / curvature
    estimates = estimates[np.isfinite(estimates)]
    if not estimates.size:
        raise ValueError("no offset estimate from the extrema")
    offset = float(np.median(estimates))
    rising = np.flatnonzero((v[:-1] - offset < 0) & (v[1:] - offset >= 0))
    if rising.size < 2:
        raise ValueError("fewer than two rising crossings")
    crossings = (t[rising] + (offset - v[rising]) * (t[rising + 1] - t[rising])
                 / (v[rising + 1] - v[rising]))
    f = (rising.size - 1) / (crossings[-1] - crossings[0])
    return float(min(math.pi * f / alpha, NOT_DECAYING))


def _rational_fit(s, z, weight, iterations=8):
    """(b0 + b1 s) / (1 + a1 s + a2 s^2) by Levy's linearisation with
    Sanathanan-Koerner reweighting; returns (b0, b1, a1, a2)."""
    denominator = np.ones_like(z)
    for _ in range(iterations):
        w = weight / np.abs(denominator)
        matrix = np.column_stack((np.ones_like(s), s, -s * z, -s * s * z)) * w[:, None]
        target = z * w
        stacked = np.vstack((matrix.real, matrix.imag))
        scale = np.linalg.norm(stacked, axis=0)
        solution = np.linalg.lstsq(stacked / scale, np.concatenate((target.real, target.imag)),
                                   rcond=None)[0] / scale
        denominator = 1 + solution[2] * s + solution[3] * s * s
    return solution


def phase_margin(freq, z):
    """Phase margin in degrees of a common-mode loop, from z = v_cm / i_cm.

    Two-pole estimate: z is fitted as (b0 + b1 s) / (1 + a1 s + a2 s^2) over
    the band within 20 dB of its peak, the closed-loop damping is
    zeta = a1 / (2 sqrt(a2)), and PM is that of the two-pole loop with the
    same damping, atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
    Fails when z's real part is negative at the lowest frequency (a negative
    resistance across the node's capacitance: the operating point is an
    unstable equilibrium, which a small common-mode step leaves), when |z|
    has not dropped 20 dB by the top of the sweep, on a2 <= 0 or on a
    relative rms fit error above 10 %.
    """
    freq, z, magnitude = _response(freq, z, "z")
    if z[0].real < 0:
        raise ValueError(f"z = {z[0].real:.4g} ohm (real part) at {freq[0]:.3g} Hz: negative, an unstable "
                         "operating point")
    band = magnitude >= magnitude.max() / 10
    if band[-1]:
        raise ValueError("z still within 20 dB of its peak at the top of the sweep")
    if np.count_nonzero(band) < 5:
        raise ValueError("fewer than 5 points within 20 dB of the peak")
    reference = 2 * math.pi * freq[np.argmax(magnitude)]
    s = 2j * math.pi * freq[band] / reference
    zb = z[band]
    b0, b1, a1, a2 = _rational_fit(s, zb, 1 / np.abs(zb))
    if a2 <= 0:
        raise ValueError(f"fit has a2 = {a2 * reference ** -2:.3g} <= 0")
    model = (b0 + b1 * s) / (1 + a1 * s + a2 * s * s)
    error = float(np.sqrt(np.mean(np.abs(model / zb - 1) ** 2)))
    if error > 0.1:
        raise ValueError(f"two-pole fit error {error:.1%} > 10 %")
    zeta = a1 / (2 * math.sqrt(a2))
    crossover = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return float(math.degrees(math.atan(2 * zeta / crossover)))


def loop_phase_margin(freq, t):
    """Phase margin in degrees of a loop from its return ratio t(f).

    t is the return ratio of a negative-feedback loop broken at one point:
    the signal that comes back, with its sign turned, over the one put in.
    PM = 180 + the phase of t, wrapped to (-180, 180], at the crossover: the
    highest frequency where |t| falls through 1, with log|t| and the
    unwrapped phase taken as straight in log f between the two points around
    it. Below the crossover nothing is judged: where a break also opens a
    second path, t can start near 180 deg, or below 1, and still cross over
    as a negative-feedback loop does. Fails when |t| never falls through 1
    within the sweep, or when the phase there is not a lag of 0 to 180 deg
    (a sign turned the wrong way, or no margin).
    """
    freq, t, magnitude = _response(freq, t, "t")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if falls.size == 0:
        raise ValueError("|t| does not fall through 1 within the sweep")
    k = falls[-1] + 1
    phase = np.degrees(np.unwrap(np.angle(t[k - 1:k + 1])))
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    fraction = y0 / (y0 - y1)
    crossing = float(phase[0] + fraction * (phase[1] - phase[0]))
    crossing = math.degrees(math.remainder(math.radians(crossing), 2 * math.pi))
    if not -180 < crossing < 0:
        raise ValueError(f"phase {crossing:.1f} deg at |t| = 1: not a lag of 0 to 180 deg")
    return 180 + crossing


def worst(values, key):
    """(name, value) of the worst case: key 'min' (smallest) or 'max' (largest).

    values: a mapping name -> value, or a sequence (names are the indices).
    """
    if key not in ("min", "max"):
        raise ValueError(f"key: {key!r} is not 'min' or 'max'")
    items = list(values.items() if isinstance(values, Mapping) else enumerate(values))
    if not items:
        raise ValueError("no values")
    for name, value in items:
        if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
            raise ValueError(f"{name}: not a finite number")
    pick = min if key == "min" else max
    return pick(items, key=lambda item: item[1])


def value_at(x, y, x0):
    """y at x0 by linear interpolation; x0 must lie inside the sweep."""
    x = _real(x, "x")
    y = _real(y, "y", x.size)
    x0 = _scalar(x0, "x0")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x is not strictly rising")
    if not x[0] <= x0 <= x[-1]:
        raise ValueError(f"x0 = {x0:.6g} is outside {x[0]:.6g} .. {x[-1]:.6g}")
    return float(np.interp(x0, x, y))


def phase_at(freq, h, f0):
    """Phase in radians, wrapped to (-pi, pi], of a complex response at f0.

    The phase is unwrapped along the sweep and interpolated linearly in f;
    f0 must lie inside the sweep.
    """
    freq, h, _ = _response(freq, h, "h")
    f0 = _scalar(f0, "f0")
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"f0 = {f0:.6g} is outside {freq[0]:.6g} .. {freq[-1]:.6g}")
    phase = float(np.interp(f0, freq, np.unwrap(np.angle(h))))
    return float(math.remainder(phase, 2 * math.pi))


def tone_phase(t, v, reference, f, t_start):
    """Phase in radians, wrapped to (-pi, pi], of v against reference at the tone f.

    Both records are cut from t_start to the last whole cycle of f, resampled onto a
    uniform grid as in im3, and taken by a single-bin DFT at f. Positive: v leads.
    """
    t = _time(t)
    v = _real(v, "v", t.size)
    reference = _real(reference, "reference", t.size)
    f = _scalar(f, "f")
    t_start = _scalar(t_start, "t_start")
    if f <= 0:
        raise ValueError("f: not positive")
    t, keep = np.unique(t, return_index=True)
    v, reference = v[keep], reference[keep]
    if not t[0] <= t_start < t[-1] or t.size < 4:
        raise ValueError("t_start: outside the record")
    cycles = int(math.floor((t[-1] - t_start) * f * (1 + 1e-9)))
    if cycles < 2:
        raise ValueError("record shorter than two cycles of the tone")
    steps = np.diff(t[np.searchsorted(t, t_start):])
    step = float(np.median(steps)) if steps.size else math.inf
    if step * f > 0.05:
        raise ValueError("time step too coarse for the tone")
    count = int(math.ceil(cycles / f / step))
    grid, vv = _resample(t, v, t_start, cycles / f / count, count)
    _, rr = _resample(t, reference, t_start, cycles / f / count, count)
    tone = np.exp(-2j * math.pi * f * grid)
    x, r = np.mean(vv * tone), np.mean(rr * tone)
    if abs(x) == 0 or abs(r) == 0:
        raise ValueError("no tone in a record")
    return float(math.remainder(np.angle(x) - np.angle(r), 2 * math.pi))


def rising_edges(t, clock, threshold, t_start, t_end):
    """Times of the clock's rising edges through threshold in [t_start, t_end], interpolated linearly."""
    t = _time(t)
    clock = _real(clock, "clock", t.size)
    threshold = _scalar(threshold, "threshold")
    t_start = _scalar(t_start, "t_start")
    t_end = _scalar(t_end, "t_end")
    if not t[0] <= t_start < t_end <= t[-1]:
        raise ValueError("window outside the record")
    k = np.flatnonzero((clock[:-1] < threshold) & (clock[1:] >= threshold))
    dt = t[k + 1] - t[k]
    keep = dt > 0
    k, dt = k[keep], dt[keep]
    edges = t[k] + (threshold - clock[k]) * dt / (clock[k + 1] - clock[k])
    return edges[(edges >= t_start) & (edges <= t_end)]


def edge_delay(t, clock, threshold, period, t_start, t_end):
    """Mean delay in seconds of the clock's rising edges after the nearest multiple of period.

    Edges through threshold in [t_start, t_end], interpolated linearly; each delay is taken
    in (-period/2, period/2]. Needs at least two edges.
    """
    period = _scalar(period, "period")
    if period <= 0:
        raise ValueError("period not positive")
    edges = rising_edges(t, clock, threshold, t_start, t_end)
    if edges.size < 2:
        raise ValueError("fewer than two rising edges in the window")
    delay = edges - period * np.round(edges / period)
    return float(np.mean(delay))


def found_setting(fc, target, coarse_code):
    """(coarse, code) that the calibration's rule picks from the centre frequencies fc[coarse, code].

    The coarse bit is kept (1) where fc[1, coarse_code] lies below target, as the SAR's vote decides it;
    then the code of that range whose fc lies nearest target. Both ranges must hold every code from 0 to 63.
    """
    target = _scalar(target, "target")
    for key in [(coarse, code) for coarse in (0, 1) for code in range(64)]:
        if key not in fc:
            raise ValueError(f"no centre frequency at coarse {key[0]}, code {key[1]}")
        _scalar(fc[key], f"fc{key}")
    coarse = int(fc[1, coarse_code] < target)
    code = min(range(64), key=lambda c: abs(fc[coarse, c] - target))
    return coarse, code


def _last_cycle(t, v, period, t_end):
    """v resampled on a uniform grid over the whole period that ends at t_end."""
    t = _time(t)
    v = _real(v, "v", t.size)
    period = _scalar(period, "period")
    t_end = _scalar(t_end, "t_end")
    if period <= 0:
        raise ValueError("period: not positive")
    t, v = _unique_time(t, v)
    if not t[0] <= t_end - period or t_end > t[-1] or t.size < 4:
        raise ValueError("the period before t_end: outside the record")
    steps = np.diff(t[(t >= t_end - period) & (t <= t_end)])
    if steps.size < 8:
        raise ValueError("fewer than 8 time steps in the period")
    count = 400
    return _resample(t, v, t_end - period, period / count, count)


def cycle_mean(t, v, period, t_end):
    """Mean of v over the one period that ends at t_end."""
    _, values = _last_cycle(t, v, period, t_end)
    return float(np.mean(values))


def cycle_amplitude(t, v, period, t_end):
    """Peak amplitude of the fundamental (frequency 1 / period) of v over the period that ends at t_end."""
    grid, values = _last_cycle(t, v, period, t_end)
    return _amplitude(grid, values, 1 / _scalar(period, "period"))


def flip_cycle(t, dec, threshold, t_first, period, count):
    """The one cycle k in 1 .. count-1 whose decision (dec above threshold at t_first + k period)
    is high where cycle k-1's was low; every decision before it low and every one after it high."""
    t = _time(t)
    dec = _real(dec, "dec", t.size)
    threshold = _scalar(threshold, "threshold")
    period = _scalar(period, "period")
    count = int(count)
    if period <= 0 or count < 2:
        raise ValueError("period not positive or fewer than two cycles")
    decisions = [value_at(t, dec, t_first + k * period) > threshold for k in range(count)]
    flips = [k for k in range(1, count) if decisions[k] != decisions[k - 1]]
    if len(flips) != 1 or decisions[0]:
        raise ValueError(f"decisions change {len(flips)} times, starting {'high' if decisions[0] else 'low'}: "
                         "expected one change from low to high")
    return flips[0]


def same_phase(instant, period, t_end):
    """INSTANT moved by whole periods into the period (t_end - period, t_end]: the same instant against a
    tone of that period, in a record that ends at t_end."""
    instant = _scalar(instant, "instant")
    period = _scalar(period, "period")
    t_end = _scalar(t_end, "t_end")
    if period <= 0:
        raise ValueError("period: not positive")
    return instant - math.ceil((instant - t_end) / period) * period


def matched_errors(t_start, v_start, t_held, v_held, instants, period, t_held_end, mean=False):
    """v of a start-up record less v of a held and settled record at the same phase of the tone, one a
    instant: each of INSTANTS in the start-up record against the held record at that instant moved by
    whole periods into its last period, the one that ends at t_held_end (same_phase). With mean, each
    side is the mean over the one period that ends at its instant. Both records start the tone at the
    same phase at time zero."""
    t_start = _time(t_start, "t_start")
    v_start = _real(v_start, "v_start", t_start.size)
    t_held = _time(t_held, "t_held")
    v_held = _real(v_held, "v_held", t_held.size)
    instants = _real(instants, "instants", minimum=1)
    t_held_end = _scalar(t_held_end, "t_held_end")
    if not t_held[0] <= t_held_end <= t_held[-1]:
        raise ValueError("t_held_end: outside the held record")
    t_start, v_start = _unique_time(t_start, v_start)
    t_held, v_held = _unique_time(t_held, v_held)
    errors = []
    for instant in instants:
        held = same_phase(instant, period, t_held_end)
        if mean:
            errors.append(cycle_mean(t_start, v_start, period, instant) - cycle_mean(t_held, v_held, period, held))
        else:
            errors.append(value_at(t_start, v_start, instant) - value_at(t_held, v_held, held))
    return np.array(errors)


# ngspice logs

def run_log(folder):
    """The text of the ngspice log run.log in FOLDER (the deck's output, stdout and stderr, as signoff keeps it)."""
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error


def op_notes(log):
    """The lines of an ngspice LOG that tell of an operating point not found by Newton's method alone."""
    if not log.strip():
        raise ValueError("empty ngspice log")
    return _note_lines(log)


def _note_lines(text):
    # whole lines, the note anywhere in them: ngspice's notes (stderr) can land inside its stdout lines
    return [match.group(0).strip() for match in OP_NOTE.finditer(text)]


def fallbacks(log):
    """The lines of an ngspice LOG that tell of an operating point not found by Newton's method or gmin stepping."""
    return [line for line in op_notes(log) if FALLBACK.search(line)]


def gmin_stepped(log):
    """How many operating points of LOG needed gmin stepping (and found a DC solution by it)."""
    # not anchored: ngspice's notes (stderr) land inside its stdout lines in a shared log
    return len(re.findall(r"(?i)(?:dynamic|true|spice3) gmin stepping completed", log))


def checked(bench, log):
    """LOG, once it holds no fallback note; a run whose operating point a fallback gave cannot count."""
    notes = fallbacks(log)
    if notes:
        raise SystemExit(f"{bench}: an operating point converged only by a fallback: {notes[0]}")
    return log


def _op_rung(notes):
    """The last way to an operating point that NOTES tell of."""
    text = " ".join(notes).lower()
    if "transient op" in text:
        return "ngspice's transient operating point"
    if "source step" in text or "supplies reduced" in text:
        return "source stepping"
    return "gmin stepping"


# the design review's E8: an operating point that only ngspice's transient fallback found is no DC solution
TRANSIENT_OP = re.compile(r"(?i)transient op")


def op_refusals(log, count, refuse=OP_NOTE):
    """For each of the COUNT analyses of an ngspice batch LOG, in the order run: None where its operating point
    counts as a DC solution, else why it cannot count.

    An analysis's part of the log runs from its 'Doing analysis at TEMP' line to the next one's. It is refused
    when that part holds a note of gmin stepping, source stepping or the transient operating point (op_notes)
    of which one matches REFUSE (by default any of them: Newton's method alone), or no 'No. of Data Rows'
    line (the analysis did not finish). Fails on an empty log, on a log of another number of analyses, and on
    such a note before the first analysis.
    """
    if count < 1:
        raise ValueError(f"count {count}: expected at least one analysis")
    if not log.strip():
        raise ValueError("empty ngspice log")
    starts = [match.start() for match in ANALYSIS_START.finditer(log)]
    if len(starts) != count:
        raise ValueError(f"{len(starts)} analyses in the ngspice log, expected {count}")
    early = _note_lines(log[:starts[0]])
    if early:
        raise ValueError(f"an operating-point note before the first analysis: {early[0]}")
    refusals = []
    for start, end in zip(starts, [*starts[1:], len(log)]):
        part = log[start:end]
        notes = _note_lines(part)
        if any(refuse.search(note) for note in notes):
            refusals.append(f"operating point by {_op_rung(notes)} ({'; '.join(notes)})")
        elif not ANALYSIS_END.search(part):
            refusals.append("the analysis did not finish (no 'No. of Data Rows' line)")
        else:
            refusals.append(None)
    return refusals


def read_cases(names, refusals, read):
    """({name: reading}, [refusal]) of the cases NAMES, each read by READ(name) whatever the others gave.

    REFUSALS holds each case's operating-point refusal or None, in the order of NAMES (op_refusals); a case
    is refused when its operating point is, or when READ raises ValueError; each refusal names its case.
    """
    if len(refusals) != len(names):
        raise ValueError(f"{len(refusals)} operating points for {len(names)} cases")
    readings, refused = {}, []
    for name, refusal in zip(names, refusals):
        try:
            value = read(name)
        except ValueError as error:
            refused.append(f"{name}: {error}" + (f"; {refusal}" if refusal else ""))
            continue
        if refusal:
            refused.append(f"{name}: {refusal}")
        else:
            readings[name] = value
    return readings, refused


def op_stepped(log, count):
    """How many of the COUNT analyses of an ngspice batch LOG found their operating point by gmin or source
    stepping (a DC solution, though not by Newton's method alone); the log read as op_refusals reads it."""
    strict = op_refusals(log, count)
    transient = op_refusals(log, count, TRANSIENT_OP)
    return sum(1 for a, b in zip(strict, transient) if a is not None and b is None)


def read_text(bench, path):
    """The text of the file PATH; a file that cannot be read ends BENCH with the reason."""
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise SystemExit(f"{bench}: {path}: {error.strerror}")


def report_cases(bench, unit, names, refusals, read, figure, aggregate, stepped):
    """Print op_stepped (STEPPED), then each case of NAMES that reads (read_cases) as FIGURE(name) and as
    AGGREGATE; then end BENCH naming every refused case, counted in UNIT (a plural noun)."""
    print(f"op_stepped = {stepped}")
    readings, refused = read_cases(names, refusals, read)
    for name, value in readings.items():
        print(f"{figure(name)} = {value:.4g}")
        print(f"{aggregate} = {value:.4g}")
    if refused:
        raise SystemExit(f"{bench}: {len(refused)} of {len(names)} {unit} refused:\n  " + "\n  ".join(refused))
