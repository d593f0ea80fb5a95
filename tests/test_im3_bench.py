"""benches/im3.py's search within a held range, its replay from the trials' records and its worst pick,
on inputs with known answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import im3  # noqa: E402


def fc_line(base, step):
    """A range's centre frequency rising linearly with the code."""
    return lambda coarse, code: base[coarse] + step * code


def below_of(fc):
    return lambda coarse, code: fc(coarse, code) < 20e6


def test_search_range_known_codes():
    # range L crosses 20 MHz between codes 35 and 36, range H between 14 and 15
    fc = fc_line({0: 15e6, 1: 18e6}, 0.14e6)
    assert im3.search_range(below_of(fc), 0) == 35
    assert im3.search_range(below_of(fc), 1) == 14


def test_search_range_keeps_the_range_held():
    calls = []

    def below(coarse, code):
        calls.append(coarse)
        return True
    assert im3.search_range(below, 1) == 63
    assert calls == [1] * 6


def test_search_range_swapped_sign_differs():
    fc = fc_line({0: 15e6, 1: 18e6}, 0.14e6)
    above = lambda coarse, code: not below_of(fc)(coarse, code)  # noqa: E731
    assert im3.search_range(above, 0) != im3.search_range(below_of(fc), 0)


def write_trial(folder, coarse, code, fc, q=10.0, text=None):
    """A trial's .ac record around 20 MHz: a bandpass of centre fc, as the deck's wrdata writes it."""
    path = os.path.join(folder, f"trial_{coarse}_{code}.dat")
    if text is not None:
        with open(path, "w") as handle:
            handle.write(text)
        return
    freq = np.linspace(19.9e6, 20.1e6, 5)
    s = 1j * freq / fc
    h = (s / q) / (1 + s / q + s * s)
    with open(path, "w") as handle:
        handle.write(" frequency vbp vbp\n")
        for f, value in zip(freq, h):
            handle.write(f" {f:.8e} {value.real:.8e} {value.imag:.8e}\n")


def write_range(folder, coarse, fc):
    for code in range(64):
        write_trial(folder, coarse, code, fc(coarse, code))


def test_replay_finds_the_session_code(tmp_path):
    fc = fc_line({0: 15e6, 1: 18e6}, 0.14e6)
    write_range(tmp_path, 0, fc)
    write_range(tmp_path, 1, fc)
    assert im3.replay(str(tmp_path), 0, 35) == 35
    assert im3.replay(str(tmp_path), 1, 14) == 14


def test_replay_refuses_a_session_that_disagrees(tmp_path):
    fc = fc_line({0: 15e6, 1: 18e6}, 0.14e6)
    write_range(tmp_path, 0, fc)
    with pytest.raises(ValueError):
        im3.replay(str(tmp_path), 0, 36)


def test_replay_missing_or_garbled_trial(tmp_path):
    fc = fc_line({0: 15e6, 1: 18e6}, 0.14e6)
    write_range(tmp_path, 0, fc)
    os.remove(tmp_path / "trial_0_32.dat")
    with pytest.raises(ValueError):
        im3.replay(str(tmp_path), 0, 35)
    write_trial(tmp_path, 0, 32, 0, text=" frequency vbp vbp\n 1.99e7 0.1 nonsense\n")
    with pytest.raises(ValueError):
        im3.replay(str(tmp_path), 0, 35)


def test_replay_refuses_a_trial_far_from_the_tone(tmp_path):
    # a bandpass never lies beyond 90 deg of its input, a lost core can: one trial's BP at -170 deg
    fc = fc_line({0: 15e6, 1: 18e6}, 0.14e6)
    write_range(tmp_path, 0, fc)
    freq = np.linspace(19.9e6, 20.1e6, 5)
    h = np.exp(1j * math.radians(-170)) * np.ones(5)
    with open(tmp_path / "trial_0_32.dat", "w") as handle:
        handle.write(" frequency vbp vbp\n")
        for f, value in zip(freq, h):
            handle.write(f" {f:.8e} {value.real:.8e} {value.imag:.8e}\n")
    with pytest.raises(ValueError):
        im3.replay(str(tmp_path), 0, 35)


def test_worst_used_both_orders():
    assert im3.worst_used({0: -48.0, 1: -43.0}, {0: 30, 1: 20}) == (1, -43.0)
    assert im3.worst_used({0: -43.0, 1: -48.0}, {0: 30, 1: 20}) == (0, -43.0)


def test_worst_used_leaves_out_codes_beyond_the_used_span():
    # range H would lock at code 4 (below 8): its figure is not read, however bad
    assert im3.worst_used({0: -48.0, 1: -30.0}, {0: 30, 1: 4}) == (0, -48.0)
    assert im3.worst_used({0: -30.0, 1: -48.0}, {0: 60, 1: 20}) == (1, -48.0)
    # the span's ends are in it
    assert im3.worst_used({0: -48.0, 1: -30.0}, {0: 30, 1: 8}) == (1, -30.0)
    assert im3.worst_used({0: -30.0, 1: -48.0}, {0: 56, 1: 20}) == (0, -30.0)


def test_worst_used_none_or_garbled():
    with pytest.raises(ValueError):
        im3.worst_used({0: -48.0, 1: -43.0}, {0: 60, 1: 2})
    with pytest.raises(ValueError):
        im3.worst_used({0: float("nan"), 1: -43.0}, {0: 30, 1: 20})
