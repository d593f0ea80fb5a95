"""benches/startup.py's readings and the measurements they use, on synthetic waveforms with known answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import cal  # noqa: E402
import lawtune_measure as measure  # noqa: E402
import startup  # noqa: E402

PERIOD = 1 / cal.F_TONE
W = 2 * math.pi * cal.F_TONE
VDDD = 1.8
STEP = 0.25e-9
CLOCK_DELAY = 3e-9   # the comparator's clock after the tone's rising zero crossing
A = 0.05             # BP's amplitude, held
VCM = 0.9
IREF = 17e-6
EDGES = [k * PERIOD + CLOCK_DELAY for k in startup.VOTE_EDGES]


def clock(t, delay=CLOCK_DELAY):
    # rising through vddd / 2 at k PERIOD + delay, 0.2 ns edges, half a period high
    phase = np.mod(t - delay + 0.1e-9, PERIOD)
    return VDDD * np.clip(np.minimum(phase / 0.2e-9, (PERIOD / 2 + 0.2e-9 - phase) / 0.2e-9), 0, 1)


def write(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run(folder, vbp=None, bp_cm=None, lp_cm=None, iref=None, clocked=True, held_amplitude=A, held_clocked=True,
        held_lp_cm=None, held_clock_delay=CLOCK_DELAY):
    """tran_start.dat and tran_held.dat of a core whose held run is A sin(w t) on BP at vcm; the start-up
    run's vectors are the held ones unless given as functions of time (held_lp_cm: the held run's LP
    common mode as a function of time)."""
    for name, t_end, start in (("tran_held.dat", cal.T_VOTE, False), ("tran_start.dat", startup.T_END, True)):
        t = np.arange(0, t_end + STEP / 2, STEP)
        columns = {"time": t,
                   "vbp": held_amplitude * np.sin(W * t),
                   "bp_cm": np.full_like(t, VCM + 0.004),
                   "lp_cm": np.full_like(t, VCM - 0.011),
                   "vcm": np.full_like(t, VCM),
                   "v(xip.gclk)": np.zeros_like(t),
                   "iref": np.full_like(t, IREF)}
        if clocked if start else held_clocked:
            columns["v(xip.gclk)"] = clock(t) if start else clock(t, held_clock_delay)
        if not start and held_lp_cm is not None:
            columns["lp_cm"] = held_lp_cm(t, columns["lp_cm"])
        if start:
            for key, function in (("vbp", vbp), ("bp_cm", bp_cm), ("lp_cm", lp_cm), ("iref", iref)):
                if function is not None:
                    columns[key] = function(t, columns[key])
        write(os.path.join(folder, name), columns)
    return startup.figures(folder, VDDD)


def window(t, centre, half=5e-9):
    return (np.abs(t - centre) <= half).astype(float)


# same_phase and matched_errors

def test_same_phase_known():
    assert measure.same_phase(EDGES[0], PERIOD, cal.T_VOTE) == pytest.approx(cal.T_VOTE - PERIOD + CLOCK_DELAY, abs=1e-15)
    assert measure.same_phase(EDGES[-1], PERIOD, cal.T_VOTE) == pytest.approx(cal.T_VOTE - PERIOD + CLOCK_DELAY, abs=1e-15)
    # the end of the period itself stays; a little later goes a whole period back; earlier instants move on
    assert measure.same_phase(1.5e-6, 50e-9, 1.5e-6) == pytest.approx(1.5e-6)
    assert measure.same_phase(1.5e-6 + 1e-9, 50e-9, 1.5e-6) == pytest.approx(1.451e-6)
    assert measure.same_phase(0.2e-6 + 7e-9, 50e-9, 1.5e-6) == pytest.approx(1.457e-6)


def test_same_phase_fails():
    with pytest.raises(ValueError):
        measure.same_phase(1e-6, 0, 1.5e-6)
    with pytest.raises(ValueError):
        measure.same_phase(float("nan"), 50e-9, 1.5e-6)
    with pytest.raises(ValueError):
        measure.same_phase("x", 50e-9, 1.5e-6)


def test_matched_errors_known_phase_and_sign():
    t = np.arange(0, 4e-6, STEP)
    held = A * np.sin(W * t)
    lead = A * np.sin(W * t + 0.1)
    instants = [3.0e-6 + 3e-9, 3.5e-6 + 13e-9]
    errors = measure.matched_errors(t, lead, t, held, instants, PERIOD, 1.5e-6)
    expected = [A * (math.sin(W * x + 0.1) - math.sin(W * x)) for x in instants]
    assert errors == pytest.approx(expected, abs=2e-6)
    reverse = measure.matched_errors(t, held, t, lead, instants, PERIOD, 1.5e-6)
    assert reverse == pytest.approx([-e for e in expected], abs=2e-6)


def test_matched_errors_mean_reads_a_step_not_the_tone():
    t = np.arange(0, 4e-6, STEP)
    held = VCM + 0.2 * np.sin(W * t)
    start = held + 0.003 * (t > 3.2e-6)
    errors = measure.matched_errors(t, start, t, held, [3.1e-6 + 3e-9, 3.3e-6 + 3e-9], PERIOD, 1.5e-6, mean=True)
    assert errors == pytest.approx([0.0, 0.003], abs=1e-6)


def test_matched_errors_fails():
    t = np.arange(0, 2e-6, STEP)
    v = np.sin(W * t)
    with pytest.raises(ValueError):
        measure.matched_errors(t, v, t, v, [3e-6], PERIOD, 1.5e-6)        # instant beyond the start record
    with pytest.raises(ValueError):
        measure.matched_errors(t, v, t, v, [1e-6], PERIOD, 2.5e-6)        # held end beyond its record
    with pytest.raises(ValueError):
        measure.matched_errors(t, v[:-1], t, v, [1e-6], PERIOD, 1.5e-6)   # lengths differ
    with pytest.raises(ValueError):
        measure.matched_errors(t, v, t, v, [], PERIOD, 1.5e-6)            # no instants
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        measure.matched_errors(t, bad, t, v, [1e-6], PERIOD, 1.5e-6)


# the bench's figures

def test_settled_start_reads_zero(tmp_path):
    result = run(str(tmp_path))
    assert result["cm_mv"] == pytest.approx(0, abs=1e-6)
    assert result["amp_pct"] == pytest.approx(0, abs=1e-6)
    assert result["reference_pct"] == pytest.approx(0, abs=1e-9)
    assert result["settled_amplitude_mv"] == pytest.approx(50, rel=1e-4)
    assert result["sample_us"] == pytest.approx(1e6 * EDGES[0], abs=1e-5)
    assert result["last_sample_us"] == pytest.approx(1e6 * EDGES[-1], abs=1e-5)
    assert result["edge_shift_ns"] == pytest.approx(0, abs=0.01)
    # the held run's common modes against vcm are printed, and kept out of the rows
    assert result["held_bp_cm_vcm_mv"] == pytest.approx(4, abs=1e-6)
    assert result["held_lp_cm_vcm_mv"] == pytest.approx(-11, abs=1e-6)


@pytest.mark.parametrize("bp_step, lp_step, worst_lp", [(0.004, -0.007, 1), (-0.007, 0.004, 0)])
def test_cm_steps_both_nodes_both_orders(tmp_path, bp_step, lp_step, worst_lp):
    result = run(str(tmp_path), bp_cm=lambda t, v: v + bp_step, lp_cm=lambda t, v: v + lp_step)
    assert result["cm_mv"] == pytest.approx(7, abs=1e-4)
    assert result["cm_worst_lp"] == worst_lp
    assert result["bp_cm_mv"] == pytest.approx(1e3 * bp_step, abs=1e-4)
    assert result["lp_cm_mv"] == pytest.approx(1e3 * lp_step, abs=1e-4)
    assert result["amp_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("rising, worst_edge", [(False, 1), (True, 8)])
def test_cm_worst_edge_both_orders(tmp_path, rising, worst_edge):
    # LP's common mode settling from 6 mV away at the start of the vote's first period, or leaving it
    # to reach 6 mV at the last edge, exponentially
    tau = 100e-9

    def lp(t, v):
        if rising:
            return v + 0.006 * np.exp((t - EDGES[-1]) / tau)
        return v + 0.006 * np.exp(-(t - (EDGES[0] - PERIOD)) / tau)
    result = run(str(tmp_path), lp_cm=lp)
    assert result["cm_worst_edge"] == worst_edge
    assert result["cm_worst_lp"] == 1
    # the mean over the period that ends at the edge
    s = np.linspace(0, PERIOD, 100001)
    expected = 6 * np.mean(np.exp(-s / tau))
    assert result["cm_mv"] == pytest.approx(expected, rel=1e-3)
    assert result["lp_cm_mv"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("steps, worst_edge", [({5: 0.002, 2: 0.001}, 5), ({5: 0.001, 2: -0.002}, 2)])
def test_bp_step_at_one_edge_both_orders_and_sign(tmp_path, steps, worst_edge):
    def bp(t, v):
        return v + sum(step * window(t, EDGES[edge - 1]) for edge, step in steps.items())
    result = run(str(tmp_path), vbp=bp)
    assert result["amp_worst_edge"] == worst_edge
    assert result["amp_pct"] == pytest.approx(100 * 0.002 / A, rel=1e-3)
    for edge in range(1, 9):
        assert result[f"bp_error_mv_{edge}"] == pytest.approx(1e3 * steps.get(edge, 0.0), abs=1e-4)
    assert result["cm_mv"] == pytest.approx(0, abs=1e-6)


def test_bp_amplitude_scales_the_figure(tmp_path):
    # the same 2 mV at twice the held amplitude reads half the figure
    def bp(t, v):
        return v + 0.002 * window(t, EDGES[3])
    assert run(str(tmp_path), vbp=bp)["amp_pct"] == pytest.approx(4.0, rel=1e-3)
    assert run(str(tmp_path), vbp=lambda t, v: 2 * A * np.sin(W * t) + 0.002 * window(t, EDGES[3]),
               held_amplitude=2 * A)["amp_pct"] == pytest.approx(2.0, rel=1e-3)


def test_bp_phase_error_is_read(tmp_path):
    # a tone 0.05 rad ahead at every edge, with its magnitude right: the old fundamental-only figure read zero
    result = run(str(tmp_path), vbp=lambda t, v: A * np.sin(W * t + 0.05))
    theta = W * CLOCK_DELAY
    assert result["amp_pct"] == pytest.approx(100 * abs(math.sin(theta + 0.05) - math.sin(theta)), rel=2e-3)
    assert result["bp_error_mv_1"] > 0
    result = run(str(tmp_path), vbp=lambda t, v: A * np.sin(W * t - 0.05))
    assert result["bp_error_mv_1"] < 0


def test_held_run_read_in_its_last_period(tmp_path):
    # the held run's LP common mode rising 1 mV a period, reaching its start-up value at T_VOTE: each edge
    # reads against the held run's period that ends at the edge's phase in its last period, (T_VOTE - P
    # + CLOCK_DELAY), whose mean lies 1.5 P - CLOCK_DELAY before T_VOTE; a period earlier would read 1 mV more
    slope = 1e-3 / PERIOD
    result = run(str(tmp_path), held_lp_cm=lambda t, v: v + slope * (t - cal.T_VOTE))
    expected = 1e3 * slope * (1.5 * PERIOD - CLOCK_DELAY)
    assert expected == pytest.approx(1.44)
    # (the mean is of 400 points from the period's start, so it lies P / 800 early: 0.00125 mV more)
    assert result["lp_cm_mv"] == pytest.approx(expected, abs=0.01)
    assert result["cm_mv"] == pytest.approx(expected, abs=0.01)
    assert result["cm_worst_lp"] == 1
    assert result["amp_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("steps, worst_edge", [({2: 0.002, 6: -0.003}, 6), ({2: 0.003, 6: -0.002}, 2)])
def test_cm_signed_worst_both_orders(tmp_path, steps, worst_edge):
    # BP's common mode off by a step over the whole period that ends at one edge, at two edges of
    # opposite sign: the larger in size is picked, with its sign
    def bp_cm(t, v):
        return v + sum(step * ((t > EDGES[edge - 1] - PERIOD) & (t <= EDGES[edge - 1]))
                       for edge, step in steps.items())
    result = run(str(tmp_path), bp_cm=bp_cm)
    assert result["cm_worst_edge"] == worst_edge
    assert result["cm_worst_lp"] == 0
    assert result["bp_cm_mv"] == pytest.approx(1e3 * steps[worst_edge], abs=0.05)
    assert result["cm_mv"] == pytest.approx(3, abs=0.05)
    assert result["lp_cm_mv"] == pytest.approx(0, abs=1e-6)


def test_edge_shift_known(tmp_path):
    # the held run's clock 1 ns later than the start-up run's: printed, while BP is still compared at
    # the same phase of the tone (the start-up run's edges in both records)
    result = run(str(tmp_path), held_clock_delay=CLOCK_DELAY + 1e-9)
    assert result["edge_shift_ns"] == pytest.approx(-1.0, abs=0.01)
    assert result["amp_pct"] == pytest.approx(0, abs=1e-6)
    result = run(str(tmp_path), held_clock_delay=CLOCK_DELAY - 1e-9)
    assert result["edge_shift_ns"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("scale", [1.003, 0.997])
def test_reference_both_signs(tmp_path, scale):
    assert run(str(tmp_path), iref=lambda t, v: v * scale)["reference_pct"] == pytest.approx(0.3, abs=1e-6)


def test_reference_read_at_the_first_edge(tmp_path):
    # a 2 % step 1 ns after the first edge is not read; one 10 ns before it is read over 10 ns of the period
    after = run(str(tmp_path), iref=lambda t, v: v * (1 + 0.02 * (t > EDGES[0] + 1e-9)))
    assert after["reference_pct"] == pytest.approx(0, abs=1e-3)
    before = run(str(tmp_path), iref=lambda t, v: v * (1 + 0.02 * (t > EDGES[0] - 10e-9)))
    assert before["reference_pct"] == pytest.approx(2 * 10e-9 / PERIOD, abs=0.01)


def test_reference_known(tmp_path):
    result = run(str(tmp_path), iref=lambda t, v: v * 1.003)
    assert result["reference_pct"] == pytest.approx(0.3, abs=1e-6)
    assert result["reference_ua"] == pytest.approx(17.051, abs=1e-6)
    assert result["settled_reference_ua"] == pytest.approx(17.0, abs=1e-6)


def test_missing_or_garbled_input_fails(tmp_path):
    folder = str(tmp_path)
    with pytest.raises(ValueError):
        startup.figures(folder, VDDD)
    run(folder)
    os.remove(os.path.join(folder, "tran_held.dat"))
    with pytest.raises(ValueError, match="tran_held"):
        startup.figures(folder, VDDD)
    run(folder)
    path = os.path.join(folder, "tran_start.dat")
    lines = open(path).read().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="non-numeric"):
        startup.figures(folder, VDDD)
    run(folder)
    open(path, "w").write("\n".join(lines[:1] + [line.rsplit(" ", 1)[0] for line in lines[1:]]) + "\n")
    with pytest.raises(ValueError, match="fields"):
        startup.figures(folder, VDDD)


def test_missing_column_fails(tmp_path):
    folder = str(tmp_path)
    run(folder)
    path = os.path.join(folder, "tran_held.dat")
    text = open(path).read()
    open(path, "w").write(text.replace("lp_cm", "lp_xx", 1))
    with pytest.raises(ValueError, match="lp_cm"):
        startup.figures(folder, VDDD)


def test_clock_stopped_fails(tmp_path):
    with pytest.raises(SystemExit, match="0 comparator clock edges in the coarse vote"):
        run(str(tmp_path), clocked=False)
    with pytest.raises(SystemExit, match="held vote"):
        run(str(tmp_path), held_clocked=False)


def test_no_held_tone_fails(tmp_path):
    with pytest.raises(SystemExit, match="no tone"):
        run(str(tmp_path), vbp=lambda t, v: np.zeros_like(t), held_amplitude=0)


def test_held_block_is_the_vote_held():
    # the held run is cal's held vote with LP and vcm saved before its transient, and the start-up run
    # ends after the vote's last edge
    assert startup.HELD.replace("save v(xip.lpp) v(xip.lpn) v(xip.vcm)\n", "") == cal.VOTE_HELD
    assert startup.HELD.index("save v(xip.lpp)") > startup.HELD.index("reset")
    assert startup.T_END > startup.VOTE_EDGES[-1] * PERIOD + CLOCK_DELAY
