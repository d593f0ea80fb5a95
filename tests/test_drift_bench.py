"""benches/drift.py's search, supply steps, drift figure and header edits, on inputs with known answers."""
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
