"""benches/drift.py's search, supply steps, drift figure and header edits, on inputs with known answers."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import drift  # noqa: E402


def vote_of(fc):
    """A trial's vote from a table of centre frequencies: below the target."""
    calls = []

    def below(coarse, code):
        calls.append((coarse, code))
        return fc(coarse, code) < drift.F_TARGET
    return below, calls


def test_search_range_l():
    # range H at the coarse vote's code lies above 20 MHz: range L, whose fc crosses 20 MHz between codes 35 and 36
    below, calls = vote_of(lambda coarse, code: (15e6 if coarse == 0 else 21e6) + 0.14e6 * code)
    assert drift.search(below) == (0, 35)
    assert calls[0] == (1, drift.COARSE_CODE)
    assert calls[1] == (0, 32)
    assert len(calls) == 7


def test_search_range_h():
    # range H at the coarse vote's code lies below 20 MHz: range H, fc crosses 20 MHz between codes 44 and 45
    below, _ = vote_of(lambda coarse, code: (10e6 if coarse == 0 else 14e6) + 0.135e6 * code)
    assert drift.search(below) == (1, 44)


def test_search_floor_and_ends():
    # the search returns the last code below the target (the half cell rounds it afterwards)
    below, _ = vote_of(lambda coarse, code: 19e6 + 0.1e6 * code + (0 if coarse == 0 else 5e6))
    assert drift.search(below) == (0, 9)
    below, _ = vote_of(lambda coarse, code: 30e6)
    assert drift.search(below) == (0, 0)
    below, _ = vote_of(lambda coarse, code: 10e6)
    assert drift.search(below) == (1, 63)


def test_search_swapped_vote_sign_differs():
    # a vote of the opposite sign finds a different code
    table = lambda coarse, code: (15e6 if coarse == 0 else 21e6) + 0.14e6 * code  # noqa: E731
    below, _ = vote_of(table)
    above = lambda coarse, code: not below(coarse, code)  # noqa: E731
    assert drift.search(above) != drift.search(below)


def test_supply_steps():
    assert drift.supply_steps(1.8) == [1.7, 1.9]
    assert drift.supply_steps(1.7) == [1.8]
    assert drift.supply_steps(1.9) == [1.8]
    with pytest.raises(ValueError):
        drift.supply_steps(2.2)


def test_worst_drift_known_and_both_orders():
    fc = {-40: 20.4e6, 27: 20.0e6, 85: 19.7e6}
    assert drift.worst_drift(fc, 27) == (-40, pytest.approx(2.0))
    fc = {-40: 19.7e6, 27: 20.0e6, 85: 20.4e6}
    assert drift.worst_drift(fc, 27) == (85, pytest.approx(2.0))
    # the reference itself: a doubled frequency is 50 % below it
    assert drift.worst_drift({27: 40e6, 85: 20e6}, 27)[1] == pytest.approx(50.0)
    assert drift.worst_drift({27: 40e6, 85: 20e6}, 85)[1] == pytest.approx(100.0)


def test_worst_drift_bad_input():
    with pytest.raises(ValueError):
        drift.worst_drift({27: 20e6}, -40)
    with pytest.raises(ValueError):
        drift.worst_drift({27: 0.0, 85: 20e6}, 27)
    with pytest.raises(ValueError):
        drift.worst_drift({27: 20e6, 85: float("nan")}, 27)


HEADER = """* tt
.param MC_MM_SWITCH=0
.include /kit/models.spice
.option seed=1
.temp 27
.param vdd=1.8
.param vddd=1.8
"""


def test_corner_header_replaces_each_line_once():
    text = drift.corner_header(HEADER, -40, 1.9)
    assert ".temp -40\n" in text
    assert ".param vdd=1.9\n" in text
    assert ".param vddd=1.9\n" in text
    assert ".temp 27" not in text and "vdd=1.8" not in text
    assert text.count(".include /kit/models.spice") == 1


@pytest.mark.parametrize("cut", [".temp 27\n", ".param vdd=1.8\n", ".param vddd=1.8\n"])
def test_corner_header_missing_line_fails(cut):
    with pytest.raises(ValueError):
        drift.corner_header(HEADER.replace(cut, ""), 27, 1.8)


def test_corner_header_twice_fails():
    with pytest.raises(ValueError):
        drift.corner_header(HEADER + ".temp 85\n", 27, 1.8)


def write_trial(folder, coarse, code, phase):
    # a trial's .ac record as the search session writes it: five points around the tone, BP of unit
    # magnitude at PHASE (rad)
    freq = [19.9e6, 19.95e6, 20.0e6, 20.05e6, 20.1e6]
    with open(os.path.join(folder, f"trial_{coarse}_{code}.dat"), "w") as handle:
        handle.write("frequency vbp vbp\n")
        for f in freq:
            value = complex(math.cos(phase), math.sin(phase))
            handle.write(f"{f:.6e} {value.real:.9e} {value.imag:.9e}\n")


def trials_of(folder, fc):
    """Trial records along the search that a table of centre frequencies FC(coarse, code) gives: the phase of a
    bandpass of Q 10 at the tone."""
    def phase(coarse, code):
        return math.atan(20 * (fc(coarse, code) - drift.F_TARGET) / drift.F_TARGET)

    def below(coarse, code):
        write_trial(folder, coarse, code, phase(coarse, code))
        return fc(coarse, code) < drift.F_TARGET
    return drift.search(below)


def test_replay_agrees(tmp_path):
    found = trials_of(str(tmp_path), lambda coarse, code: (15e6 if coarse == 0 else 21e6) + 0.14e6 * code)
    assert found == (0, 35)
    assert drift.replay(str(tmp_path), 0, 35) == (0, 35)


def test_replay_disagrees(tmp_path):
    trials_of(str(tmp_path), lambda coarse, code: (15e6 if coarse == 0 else 21e6) + 0.14e6 * code)
    with pytest.raises(ValueError):
        drift.replay(str(tmp_path), 0, 36)


def test_replay_sign_of_phase(tmp_path):
    # BP lagging the tone (negative phase) is a vote for more current: every trial kept
    for coarse, code in [(1, 20)] + [(1, sum((32, 16, 8, 4, 2, 1)[:k + 1])) for k in range(6)]:
        write_trial(str(tmp_path), coarse, code, -0.3)
    assert drift.replay(str(tmp_path), 1, 63) == (1, 63)


def test_replay_sign_of_phase_leading(tmp_path):
    # BP leading the tone (positive phase): no trial kept, range L at code 0
    for coarse, code in [(1, 20)] + [(0, bit) for bit in (32, 16, 8, 4, 2, 1)]:
        write_trial(str(tmp_path), coarse, code, 0.3)
    assert drift.replay(str(tmp_path), 0, 0) == (0, 0)


@pytest.mark.parametrize("phase", [0.8 * math.pi, -0.8 * math.pi])
def test_replay_refuses_inverted_bp(tmp_path, phase):
    write_trial(str(tmp_path), 1, 20, phase)
    with pytest.raises(ValueError):
        drift.replay(str(tmp_path), 0, 0)


def test_replay_missing_trial(tmp_path):
    write_trial(str(tmp_path), 1, 20, 0.3)
    with pytest.raises(ValueError):
        drift.replay(str(tmp_path), 0, 0)


def test_found_line():
    assert drift.found_line("ac done\nfound 1 29\nNote: done\n") == (1, 29)
    assert drift.found_line("found 0 0\n") == (0, 0)


@pytest.mark.parametrize("log", ["", "found 1 29\nfound 1 30\n", "found 2 29\n", "found 1 64\n", "found 1 2.5\n",
                                 "found one 29\n"])
def test_found_line_bad(log):
    with pytest.raises(ValueError):
        drift.found_line(log)
