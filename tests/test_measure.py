"""benches/lawtune_measure.py on signals with known answers."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import lawtune_measure as measure  # noqa: E402

F0 = 20e6


def biquad(freq, f0, q, gain):
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * f0
    return gain * (w0 / q * s) / (s * s + w0 / q * s + w0 * w0)


# wrdata

def test_read_wrdata_complex():
    freq, vectors = measure.read_wrdata(os.path.join(CASES, "wrdata_ac.dat"), ["v(out)", "v(in)"])
    assert freq.size == 11
    assert freq[0] == pytest.approx(1e5) and freq[-1] == pytest.approx(1e7)
    expected = 1 / (1 + 2j * math.pi * freq * 1e3 * 1e-9)
    assert np.iscomplexobj(vectors["v(out)"])
    assert np.allclose(vectors["v(out)"], expected, rtol=1e-6, atol=0)
    assert np.allclose(vectors["v(in)"], 1)


def test_read_wrdata_real():
    t, vectors = measure.read_wrdata(os.path.join(CASES, "wrdata_tran.dat"), ["V(IN)", "v(out)"])
    assert not np.iscomplexobj(vectors["v(out)"])
    assert t[-1] == pytest.approx(2e-6)
    w = 2 * math.pi * 1e6
    assert np.allclose(vectors["V(IN)"], np.sin(w * t), atol=1e-6)
    # RC 1 us driven from rest: steady state plus a decaying term
    h = 1 / (1 + 1j * w * 1e-6)
    steady = abs(h) * np.sin(w * t + np.angle(h))
    expected = steady - abs(h) * math.sin(np.angle(h)) * np.exp(-t / 1e-6)
    assert np.allclose(vectors["v(out)"], expected, atol=2e-3)


def garble(tmp_path, old, new):
    text = open(os.path.join(CASES, "wrdata_ac.dat")).read()
    assert old in text
    path = tmp_path / "garbled.dat"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    ("5.02095492e-01", "5.02O95492e-01"),
    ("5.02095492e-01", ""),
    ("5.02095492e-01", "nan"),
    (" frequency ", " 0.0 "),
])
def test_read_wrdata_garbled(tmp_path, old, new):
    with pytest.raises(ValueError):
        measure.read_wrdata(garble(tmp_path, old, new), ["v(out)"])


def test_read_wrdata_missing_empty_and_unknown(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.dat", ["v(out)"])
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(ValueError):
        measure.read_wrdata(empty, ["v(out)"])
    with pytest.raises(ValueError):
        measure.read_wrdata(os.path.join(CASES, "wrdata_ac.dat"), ["v(outp)"])


# bandpass

@pytest.mark.parametrize("q, gain, points_per_decade", [
    (10, 1.0, 100),
    (5, 0.5, 100),
    (25, 2.0, 200),
])
def test_bandpass_ideal_biquad(q, gain, points_per_decade):
    freq = np.logspace(6, 9, 3 * points_per_decade + 1)
    result = measure.bandpass(freq, biquad(freq, F0, q, gain))
    assert result.fc == pytest.approx(F0, rel=1e-3)
    assert result.q == pytest.approx(q, rel=1e-2)
    assert result.gain_db == pytest.approx(20 * math.log10(gain), abs=0.05)


@pytest.mark.parametrize("start, stop, points", [
    (25e6, 100e6, 200),    # peak at the lower edge
    (1e6, 15e6, 200),      # peak at the upper edge
    (19.5e6, 20.5e6, 50),  # -3 dB points outside
    (1e6, 1e9, 31),        # too coarse for Q = 10
])
def test_bandpass_unusable_sweep(start, stop, points):
    freq = np.geomspace(start, stop, points)
    with pytest.raises(ValueError):
        measure.bandpass(freq, biquad(freq, F0, 10, 1.0))


def test_bandpass_garbled():
    freq = np.logspace(6, 9, 301)
    h = biquad(freq, F0, 10, 1.0)
    h[10] = np.nan
    with pytest.raises(ValueError):
        measure.bandpass(freq, h)
    with pytest.raises(ValueError):
        measure.bandpass(freq[:-1], biquad(freq, F0, 10, 1.0))


# im3

F1, F2 = 19.5e6, 20.5e6


def two_tone(t, a, b, c):
    w1, w2 = 2 * math.pi * F1, 2 * math.pi * F2
    return (0.6 + a * np.cos(w1 * t) + a * np.cos(w2 * t)
            + b * np.cos((2 * w1 - w2) * t) + c * np.cos((2 * w2 - w1) * t))


def uneven_time(stop, seed=3):
    steps = np.random.default_rng(seed).uniform(0.05e-9, 0.4e-9, int(stop / 0.2e-9))
    return np.concatenate(([0.0], np.cumsum(steps)))


@pytest.mark.parametrize("b, c", [(1e-4, 3e-5), (3e-5, 1e-4)])
@pytest.mark.parametrize("even", [True, False])
def test_im3_known_products(b, c, even):
    t = np.arange(0, 5.3e-6, 0.1e-9) if even else uneven_time(5.3e-6)
    result = measure.im3(t, two_tone(t, 0.1, b, c), F1, F2, 0.25e-6)
    assert result.im3_dbc == pytest.approx(20 * math.log10(max(b, c) / 0.1), abs=0.1)
    assert result.a_low == pytest.approx(b, rel=1e-3)
    assert result.a_high == pytest.approx(c, rel=1e-3)
    assert result.a1 == pytest.approx(0.1, rel=1e-4)
    assert result.a2 == pytest.approx(0.1, rel=1e-4)


def test_im3_short_record():
    # 1.5 us: one period of f2 - f1 but f1 needs two for whole cycles
    t = np.arange(0, 1.5e-6, 0.1e-9)
    with pytest.raises(ValueError):
        measure.im3(t, two_tone(t, 0.1, 1e-4, 3e-5), F1, F2, 0.2e-6)
    t = np.arange(0, 0.9e-6, 0.1e-9)
    with pytest.raises(ValueError):
        measure.im3(t, two_tone(t, 0.1, 1e-4, 3e-5), 20e6, 21e6, 0.0)


# cal_time

def test_cal_time_known_step():
    t = np.linspace(0, 10e-6, 1001)
    done = np.clip((t - 3.7e-6) / 10e-9, 0, 1) * 1.8
    assert measure.cal_time(t, done, 1e-6, 0.9) == pytest.approx(2.705, abs=1e-6)


def test_cal_time_fails():
    t = np.linspace(0, 10e-6, 1001)
    done = np.clip((t - 3.7e-6) / 10e-9, 0, 1) * 1.8
    with pytest.raises(ValueError):
        measure.cal_time(t, done, 5e-6, 0.9)
    with pytest.raises(ValueError):
        measure.cal_time(t, np.zeros_like(t), 1e-6, 0.9)


# average_power

def test_average_power_value_and_sign():
    steps = np.random.default_rng(5).uniform(0.5e-9, 2e-9, 4000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    # 1 mA drawn from 1.8 V, 3 mA between 1 and 2 us
    drawn = np.where((t >= 1e-6) & (t < 2e-6), 3e-3, 1e-3)
    i_source = -drawn
    power = measure.average_power(t, i_source, 1.8, 0.5e-6, 3e-6)
    assert power == pytest.approx(1.8 * (1 + 2 * 1.0 / 2.5), rel=2e-3)
    assert measure.average_power(t, -i_source, 1.8, 0.5e-6, 3e-6) == pytest.approx(-power)
    assert measure.average_power(t, i_source, np.full(t.size, 0.9), 0.5e-6, 3e-6) \
        == pytest.approx(power / 2)


def test_average_power_bad_window():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        measure.average_power(t, -np.ones_like(t), 1.8, 0.5e-6, 2e-6)
    with pytest.raises(ValueError):
        measure.average_power(t, -np.ones_like(t), 1.8, 0.5e-6, 0.5e-6)


# ring_q

def damped(t, q, offset=0.0, f=F0):
    alpha = math.pi * f / q
    return offset + 0.2 * np.exp(-alpha * t) * np.sin(2 * math.pi * f * t + 0.3)


@pytest.mark.parametrize("q", [10, 25])
@pytest.mark.parametrize("offset", [0.0, 0.9])
def test_ring_q_damped(q, offset):
    t = uneven_time(2e-6, seed=7) / 4
    assert measure.ring_q(t, damped(t, q, offset), 5e-9) == pytest.approx(q, rel=0.02)


def test_ring_q_growing_and_short():
    t = np.arange(0, 1e-6, 0.05e-9)
    growing = np.exp(2e6 * t) * np.sin(2 * math.pi * F0 * t)
    assert measure.ring_q(t, growing, 0.0) == measure.NOT_DECAYING
    short = np.arange(0, 150e-9, 0.05e-9)
    with pytest.raises(ValueError):
        measure.ring_q(short, damped(short, 10), 5e-9)


# phase_margin

A = 100.0
G = 1e-4


def loop_pm(p1, p2):
    """Exact phase margin of A / ((1 + s/p1)(1 + s/p2))."""
    a = 1 / (p1 * p1 * p2 * p2)
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    x = (-b + math.sqrt(b * b - 4 * a * (1 - A * A))) / (2 * a)
    w = math.sqrt(x)
    return 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2))


def second_pole(p1, target):
    low, high = p1, 1e6 * p1
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if loop_pm(p1, middle) < target else (low, middle)
    return middle


def cm_impedance(freq, p1, p2, c_out):
    s = 2j * math.pi * freq
    loop = A / ((1 + s / p1) * (1 + s / p2))
    return (1 / (G + s * c_out)) / (1 + loop)


@pytest.mark.parametrize("target", [45, 65])
def test_phase_margin_two_pole_loop(target):
    p1 = G / 1e-12
    p2 = second_pole(p1, target)
    freq = np.logspace(5, 11, 301)
    pm = measure.phase_margin(freq, cm_impedance(freq, p1, p2, 1e-12))
    assert pm == pytest.approx(loop_pm(p1, p2), abs=3)


@pytest.mark.xfail(strict=True, raises=ValueError,
                   reason="output pole G/C at 10 p1: third-order z, two-pole fit error 30 % > 10 %")
def test_phase_margin_separate_output_pole():
    p1 = G / 1e-12
    p2 = second_pole(p1, 45)
    freq = np.logspace(5, 11, 301)
    pm = measure.phase_margin(freq, cm_impedance(freq, p1, p2, 1e-13))
    assert pm == pytest.approx(loop_pm(p1, p2), abs=3)


def test_phase_margin_garbled():
    freq = np.logspace(5, 11, 301)
    z = cm_impedance(freq, 1e8, 1e10, 1e-12)
    z[50] = np.nan
    with pytest.raises(ValueError):
        measure.phase_margin(freq, z)
    with pytest.raises(ValueError):
        measure.phase_margin(freq[:-1], cm_impedance(freq, 1e8, 1e10, 1e-12))


def test_phase_margin_sweep_too_short():
    freq = np.logspace(5, 8, 151)
    with pytest.raises(ValueError):
        measure.phase_margin(freq, cm_impedance(freq, 1e8, 1e10, 1e-12))


def test_phase_margin_negative_a2():
    freq = np.logspace(5, 11, 301)
    s = 2j * math.pi * freq / 1e8
    with pytest.raises(ValueError, match="a2"):
        measure.phase_margin(freq, 1 / (1 + 0.5 * s - s * s))


def test_phase_margin_unstable_operating_point():
    # a negative resistance across the node's capacitance, as a CM loop with positive DC feedback reads
    freq = np.logspace(4, 9, 201)
    s = 2j * math.pi * freq
    with pytest.raises(ValueError, match="unstable"):
        measure.phase_margin(freq, -1346 / (1 + s * 1346 * 10e-12))
    # a stable node of the same DC resistance, its loop two-pole: z = R / (1 + 2 zeta s / wn + (s / wn)^2) is the
    # closed loop of T = wn^2 / (s (s + 2 zeta wn)), whose margin is found here by bisection on |T| = 1
    wn = 1 / (1346 * 10e-12)
    for zeta in (0.3, 0.6):
        low, high = 1e-3, 1e3
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(1 / (1j * middle * (1j * middle + 2 * zeta))) > 1 else (low, middle)
        known = 180 + math.degrees(np.angle(1 / (1j * low * (1j * low + 2 * zeta))))
        stable = 1346 / (1 + 2 * zeta * s / wn + (s / wn) ** 2)
        assert measure.phase_margin(freq, stable) == pytest.approx(known, abs=1)


# loop_phase_margin

def return_ratio(freq, p1, p2):
    s = 2j * math.pi * freq
    return A / ((1 + s / p1) * (1 + s / p2))


@pytest.mark.parametrize("target", [45, 65, 80])
def test_loop_phase_margin_two_pole_loop(target):
    p1 = 2 * math.pi * 1e5
    p2 = second_pole(p1, target)
    freq = np.logspace(3, 11, 401)
    pm = measure.loop_phase_margin(freq, return_ratio(freq, p1, p2))
    assert pm == pytest.approx(target, abs=0.5)


def test_loop_phase_margin_second_pole_halved():
    # halving the second pole of a 65-degree loop takes the margin to 51.3 deg (loop_pm)
    p1 = 2 * math.pi * 1e5
    p2 = second_pole(p1, 65)
    freq = np.logspace(3, 11, 401)
    pm = measure.loop_phase_margin(freq, return_ratio(freq, p1, p2 / 2))
    assert pm == pytest.approx(loop_pm(p1, p2 / 2), abs=0.5)
    assert pm < 60


def test_loop_phase_margin_sign_turned():
    freq = np.logspace(3, 11, 401)
    with pytest.raises(ValueError, match="not a lag"):
        measure.loop_phase_margin(freq, -return_ratio(freq, 2 * math.pi * 1e5, 2 * math.pi * 1e9))


def test_loop_phase_margin_positive_at_low_frequency():
    # a 65-degree loop plus a second path of -103 that rolls off at 100 Hz: t starts near -3
    # and is the plain loop within 0.01 % at its crossover near 10 MHz
    p1 = 2 * math.pi * 1e5
    p2 = second_pole(p1, 65)
    freq = np.logspace(0, 11, 551)
    t = return_ratio(freq, p1, p2) - 103 / (1 + 2j * math.pi * freq / (2 * math.pi * 100))
    assert abs(t[0] + 3) < 1.5
    assert measure.loop_phase_margin(freq, t) == pytest.approx(65, abs=0.5)


def test_loop_phase_margin_below_one_at_low_frequency():
    # as above with -99.5: t starts near 0.5, rises through 1 near 100 Hz and falls through it at
    # the crossover; the margin is the crossover's, 45 deg
    p1 = 2 * math.pi * 1e5
    p2 = second_pole(p1, 45)
    freq = np.logspace(-2, 11, 651)
    t = return_ratio(freq, p1, p2) - 99.5 / (1 + 2j * math.pi * freq / (2 * math.pi * 100))
    assert abs(t[0]) < 1
    assert measure.loop_phase_margin(freq, t) == pytest.approx(45, abs=0.5)


def test_loop_phase_margin_garbled():
    freq = np.logspace(3, 11, 401)
    t = return_ratio(freq, 2 * math.pi * 1e5, 2 * math.pi * 1e9)
    with pytest.raises(ValueError, match="does not fall"):
        measure.loop_phase_margin(freq[:150], t[:150])
    with pytest.raises(ValueError, match="does not fall"):
        measure.loop_phase_margin(freq, t / 1000)
    t[100] = np.nan
    with pytest.raises(ValueError):
        measure.loop_phase_margin(freq, t)
    with pytest.raises(ValueError):
        measure.loop_phase_margin(freq[:-1], t)


# worst

@pytest.mark.parametrize("order", [1, -1])
def test_worst_both_orders(order):
    margins = dict(list({"tt": 62.0, "ss_cold": 48.5, "ff_hot": 70.1}.items())[::order])
    assert measure.worst(margins, "min") == ("ss_cold", 48.5)
    q_rings = dict(list({"tt": 11.0, "ss_hot": 9.0, "ff_cold": 14.2}.items())[::order])
    assert measure.worst(q_rings, "max") == ("ff_cold", 14.2)
    assert measure.worst([3.0, 1.0, 2.0][::order], "min")[1] == 1.0


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.worst({}, "min")
    with pytest.raises(ValueError):
        measure.worst({"tt": float("nan"), "ss": 1.0}, "max")
    with pytest.raises(ValueError):
        measure.worst({"tt": 1.0}, "smallest")


def test_value_at_known_line():
    x = np.array([1.0, 2.0, 4.0])
    y = np.array([10.0, 20.0, 0.0])
    assert measure.value_at(x, y, 1.5) == pytest.approx(15.0)
    assert measure.value_at(x, y, 3.0) == pytest.approx(10.0)
    assert measure.value_at(x, y, 4.0) == pytest.approx(0.0)


def test_value_at_fails_outside_or_garbled():
    x = np.array([1.0, 2.0, 4.0])
    y = np.array([10.0, 20.0, 0.0])
    with pytest.raises(ValueError):
        measure.value_at(x, y, 0.5)
    with pytest.raises(ValueError):
        measure.value_at(x[::-1], y, 2.0)
    with pytest.raises(ValueError):
        measure.value_at(x, np.array([1.0, np.nan, 2.0]), 2.0)


# phase of a response, of a tone, and clock edges

def test_phase_at_single_pole():
    freq = np.logspace(6, 8, 201)
    h = 1 / (1 + 1j * freq / 2e7)
    assert measure.phase_at(freq, h, 2e7) == pytest.approx(-math.pi / 4, abs=2e-3)
    assert measure.phase_at(freq, np.conj(h), 2e7) == pytest.approx(math.pi / 4, abs=2e-3)
    # wrapped into (-pi, pi] after an inversion
    assert measure.phase_at(freq, -h, 2e7) == pytest.approx(3 * math.pi / 4, abs=2e-3)


def test_phase_at_fails():
    freq = np.logspace(6, 8, 201)
    h = 1 / (1 + 1j * freq / 2e7)
    with pytest.raises(ValueError):
        measure.phase_at(freq, h, 2e8)
    bad = h.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        measure.phase_at(freq, bad, 2e7)
    with pytest.raises(ValueError):
        measure.phase_at(freq[:-1], h, 2e7)


@pytest.mark.parametrize("lead", [0.3, -0.3, 2.0])
def test_tone_phase_known_lead(lead):
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0.0, 1e-6], rng.uniform(0, 1e-6, 4000))))
    reference = np.sin(2 * math.pi * 2e7 * t)
    v = 0.5 * np.sin(2 * math.pi * 2e7 * t + lead) + 0.01
    assert measure.tone_phase(t, v, reference, 2e7, 0.4e-6) == pytest.approx(lead, abs=2e-3)
    assert measure.tone_phase(t, reference, v, 2e7, 0.4e-6) == pytest.approx(-lead, abs=2e-3)


def test_tone_phase_fails():
    t = np.linspace(0, 1e-6, 2001)
    reference = np.sin(2 * math.pi * 2e7 * t)
    with pytest.raises(ValueError):
        measure.tone_phase(t, reference, reference, 2e7, 0.95e-6)  # under two cycles
    with pytest.raises(ValueError):
        measure.tone_phase(t, reference[:-1], reference, 2e7, 0.2e-6)
    with pytest.raises(ValueError):
        measure.tone_phase(t, np.zeros_like(t), reference, 2e7, 0.2e-6)
    with pytest.raises(ValueError):
        measure.tone_phase(np.linspace(0, 1e-6, 21), reference[:21], reference[:21], 2e7, 0.0)


@pytest.mark.parametrize("delay", [1.3e-9, -2e-9])
def test_edge_delay_known(delay):
    t = np.linspace(0, 1e-6, 20001)
    clock = 1.8 * ((np.mod(t - delay, 50e-9) < 25e-9))
    assert measure.edge_delay(t, clock, 0.9, 50e-9, 0.1e-6, 0.9e-6) == pytest.approx(delay, abs=0.06e-9)


def test_edge_delay_fails():
    t = np.linspace(0, 1e-6, 20001)
    clock = 1.8 * ((np.mod(t, 50e-9) < 25e-9))
    with pytest.raises(ValueError):
        measure.edge_delay(t, np.zeros_like(t), 0.9, 50e-9, 0.1e-6, 0.9e-6)
    with pytest.raises(ValueError):
        measure.edge_delay(t, clock, 0.9, 50e-9, 0.1e-6, 2e-6)
    with pytest.raises(ValueError):
        measure.edge_delay(t, clock[:-1], 0.9, 50e-9, 0.1e-6, 0.9e-6)


def test_rising_edges_known():
    # rising edges at 10 ns + k 50 ns; the falling ones are not taken
    t = np.linspace(0, 1e-6, 20001)
    clock = 1.8 * (np.mod(t - 10e-9, 50e-9) < 25e-9)
    edges = measure.rising_edges(t, clock, 0.9, 0.2e-6, 0.4e-6)
    assert np.allclose(edges, 10e-9 + 50e-9 * np.arange(4, 8), atol=0.06e-9)
    # an inverted clock rises where this one falls
    edges = measure.rising_edges(t, 1.8 - clock, 0.9, 0.2e-6, 0.4e-6)
    assert np.allclose(edges, 35e-9 + 50e-9 * np.arange(4, 8), atol=0.06e-9)


def test_rising_edges_fails():
    t = np.linspace(0, 1e-6, 2001)
    clock = 1.8 * (np.mod(t, 50e-9) < 25e-9)
    assert measure.rising_edges(t, np.zeros_like(t), 0.9, 0.1e-6, 0.9e-6).size == 0
    with pytest.raises(ValueError):
        measure.rising_edges(t, clock, 0.9, 0.5e-6, 1.5e-6)
    with pytest.raises(ValueError):
        measure.rising_edges(t, clock[:-1], 0.9, 0.1e-6, 0.9e-6)
    with pytest.raises(ValueError):
        measure.rising_edges(t[::-1], clock, 0.9, 0.1e-6, 0.9e-6)


# one cycle of a tone

@pytest.mark.parametrize("mean, amplitude", [(0.0123, 0.04), (-0.5, 0.002)])
def test_cycle_mean_and_amplitude_known(mean, amplitude):
    t = np.linspace(0, 1e-6, 10001)
    v = mean + amplitude * np.sin(2 * math.pi * F0 * t + 0.7)
    assert measure.cycle_mean(t, v, 1 / F0, 0.5e-6) == pytest.approx(mean, abs=1e-6)
    assert measure.cycle_amplitude(t, v, 1 / F0, 0.5e-6) == pytest.approx(amplitude, rel=1e-3)


def test_cycle_reads_the_cycle_before_t_end():
    # the tone doubles at 0.5 us: the cycle that ends there has the first amplitude, the next the second
    t = np.linspace(0, 1e-6, 10001)
    v = np.where(t < 0.5e-6, 0.01, 0.02) * np.sin(2 * math.pi * F0 * t)
    assert measure.cycle_amplitude(t, v, 1 / F0, 0.5e-6) == pytest.approx(0.01, rel=1e-2)
    assert measure.cycle_amplitude(t, v, 1 / F0, 0.55e-6) == pytest.approx(0.02, rel=1e-2)
    steps = np.where(t < 0.5e-6, -0.1, 0.3)
    assert measure.cycle_mean(t, steps, 1 / F0, 0.5e-6) == pytest.approx(-0.1, abs=1e-3)
    assert measure.cycle_mean(t, steps, 1 / F0, 0.55e-6) == pytest.approx(0.3, abs=1e-3)


def test_cycle_fails():
    t = np.linspace(0, 1e-6, 10001)
    v = np.sin(2 * math.pi * F0 * t)
    with pytest.raises(ValueError):
        measure.cycle_mean(t, v, 1 / F0, 0.02e-6)
    with pytest.raises(ValueError):
        measure.cycle_amplitude(t, v, 1 / F0, 1.2e-6)
    with pytest.raises(ValueError):
        measure.cycle_amplitude(t, v, -1 / F0, 0.5e-6)
    with pytest.raises(ValueError):
        measure.cycle_mean(t, v[:-3], 1 / F0, 0.5e-6)
    with pytest.raises(ValueError):
        measure.cycle_mean(np.linspace(0, 1e-6, 6), np.zeros(6), 1 / F0, 0.5e-6)
    bad = v.copy()
    bad[5000] = np.nan
    with pytest.raises(ValueError):
        measure.cycle_amplitude(t, bad, 1 / F0, 0.5e-6)


# the comparator's decisions against a walking input

def decisions(pattern, period=50e-9):
    t = np.arange(0, len(pattern) * period + 1e-9, 0.5e-9)
    level = np.array(pattern, dtype=float)[np.minimum((t // period).astype(int), len(pattern) - 1)]
    return t, 1.8 * level


@pytest.mark.parametrize("flip", [1, 7, 19])
def test_flip_cycle_known(flip):
    t, dec = decisions([0] * flip + [1] * (20 - flip))
    assert measure.flip_cycle(t, dec, 0.9, 25e-9, 50e-9, 20) == flip


def test_flip_cycle_fails():
    with pytest.raises(ValueError, match="0 times"):
        measure.flip_cycle(*decisions([0] * 20), 0.9, 25e-9, 50e-9, 20)
    with pytest.raises(ValueError, match="starting high"):
        measure.flip_cycle(*decisions([1] * 5 + [0] * 15), 0.9, 25e-9, 50e-9, 20)
    with pytest.raises(ValueError, match="3 times"):
        measure.flip_cycle(*decisions([0] * 5 + [1] * 5 + [0] * 5 + [1] * 5), 0.9, 25e-9, 50e-9, 20)
    t, dec = decisions([0] * 5 + [1] * 15)
    with pytest.raises(ValueError):
        measure.flip_cycle(t, dec, 0.9, 25e-9, 50e-9, 40)
    with pytest.raises(ValueError):
        measure.flip_cycle(t, dec[:-1], 0.9, 25e-9, 50e-9, 20)


# the setting the calibration's rule picks

def ranges(scale_low, scale_high):
    return {(coarse, code): (scale_high if coarse else scale_low) * (10e6 + 0.25e6 * code)
            for coarse in (0, 1) for code in range(64)}


def test_found_setting_known():
    # range H at code 20 is 15 MHz: below 20 MHz, keep H; 20 MHz at code 40
    assert measure.found_setting(ranges(0.8, 1.0), 20e6, 20) == (1, 40)
    # range H at code 20 is 22.5 MHz: range L, where 20 MHz lies at code 26.7
    assert measure.found_setting(ranges(1.2, 1.5), 20e6, 20) == (0, 27)
    # the nearest code, not the one below: 20 MHz lies 0.3 of a step above code 40 of H
    fc = ranges(0.8, 1.0)
    fc[1, 40] = 19.925e6
    fc[1, 41] = 20.175e6
    assert measure.found_setting(fc, 20e6, 20) == (1, 40)
    fc[1, 40] = 19.85e6
    fc[1, 41] = 20.10e6
    assert measure.found_setting(fc, 20e6, 20) == (1, 41)


def test_found_setting_fails():
    fc = ranges(0.8, 1.0)
    del fc[0, 63]
    with pytest.raises(ValueError):
        measure.found_setting(fc, 20e6, 20)
    fc = ranges(0.8, 1.0)
    fc[1, 5] = float("nan")
    with pytest.raises(ValueError):
        measure.found_setting(fc, 20e6, 20)
