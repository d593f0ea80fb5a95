"""The cmfb and ring posts and their reading of ngspice's log: each analysis's operating point is a DC solution
by Newton's method alone, or its case is refused; every case is read before the post fails."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
import cmfb_post  # noqa: E402
import lawtune_measure as measure  # noqa: E402
import ring_post  # noqa: E402

TITLE = "* run at tt, 1.8 v, 27 c"
DYNAMIC = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
TRUE_GMIN = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
             "Note: Starting true gmin stepping", "Note: True gmin stepping completed"]
SOURCE = TRUE_GMIN[:3] + ["Warning: True gmin stepping failed", "Note: Starting source stepping",
                          "Note: Source stepping completed"]
TRANSIENT = SOURCE[:5] + ["Warning: source stepping failed", "Note: Transient op started",
                          "Note: Transient op finished successfully"]
RUNGS = [(DYNAMIC, "gmin stepping"), (TRUE_GMIN, "gmin stepping"), (SOURCE, "source stepping"),
         (TRANSIENT, "ngspice's transient operating point")]


def analysis(notes=(), tran=False, finished=True):
    """One analysis of a batch run as ngspice logs it (signoff's run.log), NOTES at its operating point."""
    text = (f"Reset re-loads circuit {TITLE}\n\nCircuit: {TITLE}\n\n"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"
            "Using SPARSE 1.3 as Direct Linear Solver\n" + "".join(note + "\n" for note in notes))
    if tran:
        text += "\nInitial Transient Solution\n--------------------------\n\nNode    Voltage\nbpp     1.2\n\n"
    return text + ("\nNo. of Data Rows : 213\n" if finished else "")


def run_log(parts):
    return (f"\nNote: Compatibility modes selected: hs a\n\n\nCircuit: {TITLE}\n\n" + "".join(parts)
            + "Note: Simulation executed from .control section \n")


# op_refusals

def test_clean_log_refuses_nothing():
    assert measure.op_refusals(run_log([analysis()] * 4), 4) == [None] * 4
    assert measure.op_refusals(run_log([analysis(tran=True)] * 5), 5) == [None] * 5


@pytest.mark.parametrize("notes, rung", RUNGS)
@pytest.mark.parametrize("where", [0, 3])
def test_each_fallback_refuses_its_own_analysis(notes, rung, where):
    parts = [analysis() for _ in range(4)]
    parts[where] = analysis(notes)
    refusals = measure.op_refusals(run_log(parts), 4)
    assert refusals[where] == f"operating point by {rung} ({'; '.join(notes)})"
    assert [refusal for k, refusal in enumerate(refusals) if k != where] == [None] * 3


def test_note_in_another_analysis():
    # the second tran's operating point needed gmin stepping; the others, and the tran's own 'Transient' table,
    # are not refused
    parts = [analysis(tran=True) for _ in range(5)]
    parts[1] = analysis(DYNAMIC, tran=True)
    refusals = measure.op_refusals(run_log(parts), 5)
    assert refusals[1].startswith("operating point by gmin stepping")
    assert refusals[:1] + refusals[2:] == [None] * 4


def test_note_inside_a_stdout_line():
    part = analysis().replace("Using SPARSE", "Using SPNote: Starting dynamic gmin stepping\nARSE", 1)
    refusals = measure.op_refusals(run_log([analysis(), part]), 2)
    assert refusals[0] is None and refusals[1].startswith("operating point by gmin stepping")


def test_unfinished_analysis_refused():
    refusals = measure.op_refusals(run_log([analysis(), analysis(finished=False)]), 2)
    assert refusals[0] is None and "did not finish" in refusals[1]


@pytest.mark.parametrize("log, count", [
    ("", 4), (" \n\n", 4),                                        # empty
    (run_log([analysis()] * 3), 4), (run_log([analysis()] * 5), 4),  # another number of analyses
    ("Note: Starting source stepping\n" + run_log([analysis()] * 2), 2),  # a note before any analysis
    ("Circuit: garbled\nNo. of Data Rows : 3\n", 1),               # no analysis line
])
def test_unreadable_log_fails(log, count):
    with pytest.raises(ValueError):
        measure.op_refusals(log, count)


def test_core_reading_kept():
    # the core bench counts a completed gmin stepping and refuses only what goes beyond it; op_refusals by default
    # refuses both, and with TRANSIENT_OP (the CM posts) only the transient fallback
    log = run_log([analysis(DYNAMIC)])
    assert measure.fallbacks(log) == [] and measure.gmin_stepped(log) == 1
    assert measure.op_refusals(log, 1)[0].startswith("operating point by gmin stepping")
    assert measure.fallbacks(run_log([analysis(TRUE_GMIN)])) == ["Warning: Dynamic gmin stepping failed"]


def test_missing_log(tmp_path):
    with pytest.raises(ValueError, match="run.log"):
        measure.run_log(str(tmp_path))


# cmfb_post

CMFB_ORDER = ["bp code0", "lp code0", "bp code63", "lp code63"]  # cmfb.sp's analyses, in the order run
ZETAS = {"bp code0": 0.3, "lp code0": 0.45, "bp code63": 0.6, "lp code63": 0.8}


def two_pole_pm(zeta):
    """Phase margin of T = 1 / (s (s + 2 zeta)), by bisection on |T| = 1."""
    low, high = 1e-3, 1e3
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(1 / (1j * middle * (1j * middle + 2 * zeta))) > 1 else (low, middle)
    return 180 + math.degrees(np.angle(1 / (1j * low * (1j * low + 2 * zeta))))


def write_cm(folder, name, zeta, sign=1.0):
    freq = np.logspace(4, math.log10(2e9), 213)
    s = 1j * freq / 10e6
    z = sign * 15e3 / (1 + 2 * zeta * s + s * s)
    with open(os.path.join(folder, f"cm_{name.replace(' ', '_')}"), "w") as handle:
        handle.write(" frequency zcm zcm\n")
        for f, value in zip(freq, z):
            handle.write(f" {f:.10e} {value.real:.10e} {value.imag:.10e}\n")


def cmfb_folder(tmp_path, notes=None, negative=()):
    notes = notes or {}
    for name in CMFB_ORDER:
        write_cm(str(tmp_path), name, ZETAS[name], -1.0 if name in negative else 1.0)
    (tmp_path / "run.log").write_text(run_log([analysis(notes.get(name, ())) for name in CMFB_ORDER]))
    return str(tmp_path)


def figures(text):
    """The printed figures, without the op_stepped count (stepped(text) reads it)."""
    return [(line.split(" = ")[0], float(line.split(" = ")[1])) for line in text.splitlines()
            if not line.startswith("op_stepped = ")]


def stepped(text):
    counts = [int(line.split(" = ")[1]) for line in text.splitlines() if line.startswith("op_stepped = ")]
    assert len(counts) == 1, text
    return counts[0]


def test_cmfb_all_read(tmp_path, capsys):
    cmfb_post.main(cmfb_folder(tmp_path))
    out = capsys.readouterr().out
    assert stepped(out) == 0
    read = figures(out)
    assert [name for name, _ in read[::2]] == [f"pm_{name.replace(' ', '_')}_deg" for name in CMFB_ORDER]
    for (_, pm), (aggregate, value), name in zip(read[::2], read[1::2], CMFB_ORDER):
        assert pm == pytest.approx(two_pole_pm(ZETAS[name]), abs=1)
        assert (aggregate, value) == ("pm_deg", pm)


@pytest.mark.parametrize("first, last", [("op", "negative"), ("negative", "op")])
def test_cmfb_reads_all_then_fails(tmp_path, capsys, first, last):
    # a case refused first and one refused last, for each of the two reasons in both orders; a case between
    # them whose operating point source stepping found is read and counted (a DC solution, E8)
    reasons = {"bp code0": first, "lp code63": last}
    notes = {name: TRANSIENT for name, why in reasons.items() if why == "op"} | {"lp code0": SOURCE}
    folder = cmfb_folder(tmp_path, notes=notes, negative=[name for name, why in reasons.items() if why == "negative"])
    with pytest.raises(SystemExit) as failure:
        cmfb_post.main(folder)
    out = capsys.readouterr().out
    assert stepped(out) == 1
    read = dict(figures(out))
    assert set(read) == {"pm_lp_code0_deg", "pm_bp_code63_deg", "pm_deg"}
    assert read["pm_lp_code0_deg"] == pytest.approx(two_pole_pm(0.45), abs=1)
    assert read["pm_bp_code63_deg"] == pytest.approx(two_pole_pm(0.6), abs=1)
    message = str(failure.value.code)
    assert "2 of 4 cases refused" in message
    lines = {line.strip().split(":")[0]: line for line in message.splitlines()[1:]}
    assert set(lines) == set(reasons)
    for name, why in reasons.items():
        assert ("transient operating point" if why == "op" else "unstable") in lines[name]


def test_cmfb_missing_log_fails(tmp_path):
    folder = cmfb_folder(tmp_path)
    os.remove(os.path.join(folder, "run.log"))
    run = subprocess.run([sys.executable, os.path.join(BENCHES, "cmfb_post.py")], capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": folder})
    assert run.returncode != 0 and "run.log" in run.stderr and run.stdout == ""


def test_cmfb_missing_record_refused(tmp_path, capsys):
    folder = cmfb_folder(tmp_path)
    os.remove(os.path.join(folder, "cm_lp_code0"))
    with pytest.raises(SystemExit, match="1 of 4 cases refused:\n  lp code0: .*cm_lp_code0"):
        cmfb_post.main(folder)
    assert len(figures(capsys.readouterr().out)) == 6


# ring_post

RING_ORDER = {"coarse0_code0": 8.0, "coarse0_code63": 9.0, "coarse1_code0": 10.0, "coarse1_code32": 11.0,
              "coarse1_code63": 12.0}  # ring.sp's settings in the order run, each with its own Q


def ring_folder(tmp_path, notes=None):
    notes = notes or {}
    t = np.arange(0, 1.5e-6, 0.5e-9)
    for (coarse, code), q in zip(ring_post.SETTINGS, RING_ORDER.values()):
        v = 0.05 * np.exp(-math.pi * 20e6 / q * t) * np.sin(2 * math.pi * 20e6 * t)
        with open(tmp_path / f"ring_setting{100 * coarse + code}", "w") as handle:
            handle.write(" time vbp\n")
            handle.writelines(f" {a:.10e} {b:.10e}\n" for a, b in zip(t, v))
    (tmp_path / "run.log").write_text(run_log([analysis(notes.get(name, ()), tran=True) for name in RING_ORDER]))
    return str(tmp_path)


def test_ring_all_read(tmp_path, capsys):
    ring_post.main(ring_folder(tmp_path))
    out = capsys.readouterr().out
    assert stepped(out) == 0
    read = figures(out)
    assert [name for name, _ in read[::2]] == [f"q_ring_{name}" for name in RING_ORDER]
    for (_, q), (aggregate, value), known in zip(read[::2], read[1::2], RING_ORDER.values()):
        assert q == pytest.approx(known, rel=0.02)
        assert (aggregate, value) == ("q_ring", q)


def test_ring_reads_all_then_fails(tmp_path, capsys):
    # refused first and last (the transient fallback); gmin and source stepping between them read and counted
    folder = ring_folder(tmp_path, notes={"coarse0_code0": TRANSIENT, "coarse0_code63": DYNAMIC,
                                          "coarse1_code0": TRUE_GMIN, "coarse1_code32": SOURCE,
                                          "coarse1_code63": TRANSIENT})
    with pytest.raises(SystemExit) as failure:
        ring_post.main(folder)
    out = capsys.readouterr().out
    assert stepped(out) == 3
    read = dict(figures(out))
    assert sorted(read) == ["q_ring", "q_ring_coarse0_code63", "q_ring_coarse1_code0", "q_ring_coarse1_code32"]
    assert read["q_ring_coarse1_code0"] == pytest.approx(10.0, rel=0.02)
    message = str(failure.value.code)
    assert "2 of 5 settings refused" in message
    assert "coarse0_code0: operating point by ngspice's transient operating point" in message
    assert "coarse1_code63: operating point by ngspice's transient operating point" in message


def test_ring_missing_log_fails(tmp_path):
    folder = ring_folder(tmp_path)
    os.remove(os.path.join(folder, "run.log"))
    with pytest.raises(SystemExit, match="run.log"):
        ring_post.main(folder)


def test_cmfb_note_follows_the_run_order(tmp_path, capsys):
    # the second analysis run is LP at code 0 (cmfb.sp loops over the codes, BP then LP at each)
    with pytest.raises(SystemExit, match=r"1 of 4 cases refused:\n  lp code0: operating point by ngspice's transient"):
        cmfb_post.main(cmfb_folder(tmp_path, notes={"lp code0": TRANSIENT, "bp code63": DYNAMIC}))
    out = capsys.readouterr().out
    assert stepped(out) == 1
    assert "pm_bp_code63_deg" in dict(figures(out))


@pytest.mark.parametrize("notes, refused, counted", [((), False, 0), (DYNAMIC, False, 1), (TRUE_GMIN, False, 1),
                                                     (SOURCE, False, 1), (TRANSIENT, True, 0)])
def test_transient_rule(notes, refused, counted):
    log = run_log([analysis(), analysis(notes)])
    refusals = measure.op_refusals(log, 2, measure.TRANSIENT_OP)
    assert refusals[0] is None and (refusals[1] is not None) == refused
    assert measure.op_stepped(log, 2) == counted
