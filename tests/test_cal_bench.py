"""benches/cal.py's readings of its own runs, on files with known answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import cal  # noqa: E402

PERIOD = 1 / cal.F_TONE


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def aperture_run(folder, flip):
    # decisions low before cycle FLIP and high from it, each settled well before it is read
    t = np.arange(0, (cal.APERTURE_CYCLES + 1.5) * PERIOD, 0.5e-9)
    cycle = np.floor((t - PERIOD) / PERIOD)
    write(os.path.join(folder, "aperture.dat"), {"time": t, "v(dec)": 1.8 * (cycle >= flip)})


@pytest.mark.parametrize("flip, expected_ns", [(40, 4.0 - 0.05 * 39.5), (120, 4.0 - 0.05 * 119.5)])
def test_aperture_time_known(tmp_path, flip, expected_ns):
    aperture_run(str(tmp_path), flip)
    assert cal.aperture_time(str(tmp_path), 1.8) == pytest.approx(expected_ns * 1e-9, abs=1e-13)


def test_aperture_time_later_flip_samples_earlier(tmp_path):
    aperture_run(str(tmp_path), 60)
    early = cal.aperture_time(str(tmp_path), 1.8)
    aperture_run(str(tmp_path), 61)
    assert cal.aperture_time(str(tmp_path), 1.8) == pytest.approx(early - cal.APERTURE_STEP, abs=1e-13)


def test_aperture_time_fails(tmp_path):
    with pytest.raises(ValueError):
        cal.aperture_time(str(tmp_path), 1.8)
    aperture_run(str(tmp_path), cal.APERTURE_CYCLES + 5)
    with pytest.raises(ValueError, match="0 times"):
        cal.aperture_time(str(tmp_path), 1.8)


def test_comparator_share_known_answer_and_sign():
    # 2 deg more lag while clocked at Q 10, sampling at the edge: +2 deg / 20 = +0.1745 %
    assert cal.comparator_share_pct(math.radians(-10), math.radians(-12), 0.0, 10) == pytest.approx(0.17453, abs=1e-5)
    assert cal.comparator_share_pct(math.radians(-12), math.radians(-10), 0.0, 10) == pytest.approx(-0.17453, abs=1e-5)
    # sampling 1 ns early reads 7.2 deg of extra lag: +0.36 % at Q 10, twice that at Q 5
    early = cal.comparator_share_pct(0.0, 0.0, -1e-9, 10)
    assert early == pytest.approx(100 * 2 * math.pi * 20e6 * 1e-9 / 20, rel=1e-9)
    assert cal.comparator_share_pct(0.0, 0.0, -1e-9, 5) == pytest.approx(2 * early)
    assert cal.comparator_share_pct(0.0, 0.0, 1e-9, 10) == pytest.approx(-early)


def large_run(folder, name, clocked, enabled):
    t = np.arange(0, cal.T_LARGE + 0.05e-9, 0.1e-9)
    phase = np.mod(t - 3e-9, PERIOD)
    clock = 1.8 * (phase < PERIOD / 2) if clocked else np.zeros_like(t)
    write(os.path.join(folder, f"{name}.dat"), {"time": t, "v(xip.gclk)": clock,
                                                 "v(xip.cal_en_buf)": np.full_like(t, 1.8 * enabled)})


def test_check_comparator(tmp_path):
    folder = str(tmp_path)
    large_run(folder, "tran_clocked", True, True)
    large_run(folder, "tran_large", False, False)
    cal.check_comparator(folder, "tran_clocked", True, 1.8)
    cal.check_comparator(folder, "tran_large", False, 1.8)
    with pytest.raises(SystemExit, match="not idle"):
        cal.check_comparator(folder, "tran_clocked", False, 1.8)
    with pytest.raises(SystemExit, match="not clocked"):
        cal.check_comparator(folder, "tran_large", True, 1.8)
    large_run(folder, "tran_clocked", True, False)
    with pytest.raises(SystemExit, match="not clocked"):
        cal.check_comparator(folder, "tran_clocked", True, 1.8)
    large_run(folder, "tran_large", False, True)
    with pytest.raises(SystemExit, match="not idle"):
        cal.check_comparator(folder, "tran_large", False, 1.8)


def test_settled_vote_reads_at_the_sampling_instant(tmp_path):
    # BP = 20 mV sin(w (t - 3 ns) + 0.3); clock edges at 3 ns + k 50 ns
    t = np.arange(0, cal.T_VOTE + 0.05e-9, 0.05e-9)
    bp = 0.02 * np.sin(2 * math.pi * cal.F_TONE * (t - 3e-9) + 0.3)
    # 0.2 ns rising ramps through half of vddd at 3 ns + k 50 ns
    phase = np.mod(t - 3e-9 + 0.1e-9, PERIOD)
    clock = 1.8 * np.clip(phase / 0.2e-9, 0, 1) * (phase < PERIOD / 2)
    write(os.path.join(str(tmp_path), "tran_vote.dat"), {"time": t, "vbp": bp, "v(xip.gclk)": clock})
    at_edge = cal.settled_vote(str(tmp_path), 1.8, 0.0)
    assert len(at_edge) == cal.VOTES
    assert np.allclose(at_edge, 0.02 * math.sin(0.3), atol=2e-5)
    early = cal.settled_vote(str(tmp_path), 1.8, -2e-9)
    assert np.allclose(early, 0.02 * math.sin(0.3 - 2 * math.pi * cal.F_TONE * 2e-9), atol=2e-5)
    write(os.path.join(str(tmp_path), "tran_vote.dat"), {"time": t, "vbp": bp, "v(xip.gclk)": np.zeros_like(t)})
    with pytest.raises(SystemExit, match="0 comparator clock edges"):
        cal.settled_vote(str(tmp_path), 1.8, 0.0)


HEADER = "* tt\n.param MC_MM_SWITCH={}\n.param MC_PR_SWITCH=0\n.temp 27\n"


def test_mismatch_sample_reads_the_switch():
    assert cal.mismatch_sample(HEADER.format(1)) is True
    assert cal.mismatch_sample(HEADER.format(0)) is False


@pytest.mark.parametrize("text", ["* tt\n.temp 27\n", HEADER.format(2), HEADER.format("x"),
                                  HEADER.format(0) + ".param MC_MM_SWITCH=1\n"])
def test_mismatch_sample_bad_header(text):
    with pytest.raises(ValueError):
        cal.mismatch_sample(text)


def supply_run(before_ma, after_ma, done_us):
    # 1.8 V; the supply delivers BEFORE_MA until 0.3 us after done and AFTER_MA from then on
    t = np.arange(0, cal.T_CAL_END + 1e-12, 1e-9)
    switch = cal.T_RELEASE + done_us * 1e-6 + 0.3e-6
    idd = -1e-3 * np.where(t < switch, before_ma, after_ma)
    return t, {"idd": idd, "v(vdd)": np.full_like(t, 1.8)}


@pytest.mark.parametrize("before, after", [(2.0, 1.0), (1.0, 2.0)])
def test_power_after_done_known(before, after):
    t, vectors = supply_run(before, after, 9.376)
    assert cal.power_after_done(t, vectors, 9.376) == pytest.approx(1.8 * after, rel=1e-3)


def test_power_after_done_too_late_fails():
    # done 9.8 us after the release leaves fewer than 4 tone cycles before the run ends
    t, vectors = supply_run(1.0, 1.0, 9.8)
    with pytest.raises(SystemExit, match="fewer than 4"):
        cal.power_after_done(t, vectors, 9.8)


def test_power_after_done_short_record_fails():
    t, vectors = supply_run(1.0, 1.0, 9.376)
    keep = t < cal.T_CAL_END - 1e-6
    with pytest.raises(ValueError):
        cal.power_after_done(t[keep], {name: values[keep] for name, values in vectors.items()}, 9.376)


def test_mismatch_sample_switch_split_over_lines_fails():
    with pytest.raises(ValueError):
        cal.mismatch_sample("* tt\n.param MC_MM_SWITCH=\n1\n")
