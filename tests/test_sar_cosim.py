"""lawtune_sar: Verilator lint and ngspice d_cosim runs against an ideal comparator."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DECK = os.path.join(ROOT, "tests", "cases", "sar_cosim.sp")
LIBRARY = os.path.join(ROOT, "build", "cosim", "lawtune_sar_cosim.so")
RUNS = os.path.join(ROOT, "build", "sar_cosim")

FS = 1e-15
CLOCK_PERIOD = 50e-9
MODEL_DELAY = 1e-9
SETTLE_FIRST, SETTLE_NEXT, VOTES = 36, 16, 8
COARSE_CODE = 20
RESET_CODE = 0b100000
# falling edges after release at which the coarse bit and the six code bits are decided
DECISION_EDGES = [SETTLE_FIRST + VOTES + k * (SETTLE_NEXT + VOTES) for k in range(7)]
CYCLES_TO_DONE = 188

# comparator stand-in: value = code + COARSE_STEP x coarse, dec = 1 when value >= target
COARSE_STEP = 40

# rst_n edges in the deck, before the 1 ns bridge
RELEASES = (200e-9, 10200e-9, 15400e-9)
ASSERTIONS = (10000e-9, 15200e-9)
STOP = 25.5e-6

CODE_BITS = ["c5", "c4", "c3", "c2", "c1", "c0"]
SETTING_BITS = ["coarse"] + CODE_BITS
SIGNALS = ["clk", "rst_n", "dec", "done", "cal_en", "half"] + SETTING_BITS


def sar_search(keep):
    """(coarse, code) after each of the seven decisions.

    keep(coarse, code) is the vote on a trial: True when fc lies below the target.
    The coarse bit is voted at (1, COARSE_CODE); the code is then searched MSB first
    from 32 in the range found, and each decision loads the next trial bit.
    """
    coarse = int(keep(1, COARSE_CODE))
    settings, code = [(coarse, RESET_CODE)], 0
    for bit in range(5, -1, -1):
        trial = code | 1 << bit
        if keep(coarse, trial):
            code = trial
        settings.append((coarse, code | (1 << (bit - 1) if bit else 0)))
    return settings


def below(target):
    """Vote of the deck's comparator stand-in for a target."""
    return lambda coarse, code: code + COARSE_STEP * coarse < target


# name, target, toggle, (coarse, code) after each decision
CASES = [
    ("target_1", 1, 0, sar_search(below(1))),
    ("target_21", 21, 0, sar_search(below(21))),
    # reachable in both ranges; the vote at code 20 picks range L
    ("target_44", 44, 0, sar_search(below(44))),
    # either side of the coarse boundary (range H at code 20 is 60)
    ("target_60", 60, 0, sar_search(below(60))),
    ("target_61", 61, 0, sar_search(below(61))),
    # reachable in both ranges; the vote at code 20 picks range H
    ("target_63", 63, 0, sar_search(below(63))),
    ("target_80", 80, 0, sar_search(below(80))),
    ("target_103", 103, 0, sar_search(below(103))),
    ("stuck_0", 128, 0, sar_search(lambda coarse, code: True)),
    ("stuck_1", 0, 0, sar_search(lambda coarse, code: False)),
    # dec alternates every cycle: every 8-sample window is a 4-4 tie
    ("toggling", 128, 1, sar_search(lambda coarse, code: False)),
]


def test_sar_search_reference():
    assert sar_search(below(21)) == [(0, 32), (0, 16), (0, 24), (0, 20), (0, 22), (0, 21), (0, 20)]
    assert sar_search(below(70)) == [(1, 32), (1, 16), (1, 24), (1, 28), (1, 30), (1, 29), (1, 29)]
    assert sar_search(lambda coarse, code: True) == \
        [(1, 32), (1, 48), (1, 56), (1, 60), (1, 62), (1, 63), (1, 63)]
    assert sar_search(lambda coarse, code: False) == \
        [(0, 32), (0, 16), (0, 8), (0, 4), (0, 2), (0, 1), (0, 0)]
    # the coarse trial comes first, at the held code in range H
    asked = []
    sar_search(lambda coarse, code: asked.append((coarse, code)) or False)
    assert asked == [(1, 20), (0, 32), (0, 16), (0, 8), (0, 4), (0, 2), (0, 1)]
    # boundary: range H at code 20 is 60
    assert sar_search(below(60))[-1] == (0, 59)
    assert sar_search(below(61))[-1] == (1, 20)
    # floor: the found value is one below the target wherever it is reachable
    for target in range(1, 105):
        coarse, code = sar_search(below(target))[-1]
        assert (coarse, code + COARSE_STEP * coarse) == (int(target > 60), target - 1), target


def test_case_table():
    assert DECISION_EDGES[-1] == CYCLES_TO_DONE == 36 + 8 + 6 * (16 + 8)
    # every found code in range H from 8 up, and both ranges met
    finals = [codes[-1] for _, _, _, codes in CASES]
    assert {coarse for coarse, _ in finals} == {0, 1}
    assert all(code >= COARSE_CODE for coarse, code in finals if coarse)


# lint

@pytest.mark.parametrize("sources", [
    ["rtl/lawtune_sar.sv"],
    ["--top-module", "lawtune_sar_cosim", "rtl/lawtune_sar_cosim.sv", "rtl/lawtune_sar.sv"],
])
def test_verilator_lint(sources):
    verilator = shutil.which("verilator")
    assert verilator, "verilator not found"
    result = subprocess.run([verilator, "--lint-only", "-Wall"] + sources, cwd=ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr


# VCD from eprvcd

def read_vcd(path):
    """Changes per 1-bit signal as [(time s, value)], first entry from $dumpvars at t = 0.

    Every line must parse; an x or z reads as None.
    """
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    codes, changes, time = {}, {}, None
    timescale = definitions = False
    for line in lines:
        if not definitions:
            var = re.fullmatch(r"\$var\s+wire\s+1\s+(\S+)\s+(\w+)\s+\$end", line)
            if line == "$enddefinitions $end":
                definitions = True
            elif var:
                assert var.group(1) not in codes, f"VCD identifier {var.group(1)} twice"
                codes[var.group(1)] = var.group(2)
                changes[var.group(2)] = []
            elif line.startswith("$timescale"):
                assert re.fullmatch(r"\$timescale\s+1\s*fs\s+\$end", line), \
                    f"VCD timescale is not 1 fs: {line}"
                assert not timescale, "VCD timescale twice"
                timescale = True
            else:
                assert re.fullmatch(r"\$(date|version)\s.*\$end", line), f"VCD header line: {line}"
        elif line == "$dumpvars":
            assert time is None, "VCD $dumpvars after a time"
            time = 0.0
        elif line == "$end":
            continue
        elif line.startswith("#"):
            assert re.fullmatch(r"#\d+", line), f"VCD time line: {line}"
            now = int(line[1:]) * FS
            assert time is not None and now >= time, f"VCD time goes back: {line}"
            time = now
        else:
            assert re.fullmatch(r"[01xXzZ]\S+", line) and line[1:] in codes, f"VCD line: {line}"
            assert time is not None, f"VCD value before any time: {line}"
            value = int(line[0]) if line[0] in "01" else None
            changes[codes[line[1:]]].append((time, value))
    assert timescale, "VCD has no timescale"
    assert definitions, "VCD has no $enddefinitions"
    for name, entries in changes.items():
        assert entries and entries[0][0] == 0.0, f"VCD has no initial value of {name}"
    return changes


KNOWN_VCD = """$date today $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! clk $end
$var wire 1 " c0 $end
$enddefinitions $end
$dumpvars
0!
1"
$end
#2000000
1!
#5000000
0!
0"
"""


def test_read_vcd_known_answer(tmp_path):
    path = tmp_path / "known.vcd"
    path.write_text(KNOWN_VCD)
    changes = read_vcd(str(path))
    assert changes["clk"] == [(0.0, 0), (pytest.approx(2e-9), 1), (pytest.approx(5e-9), 0)]
    assert changes["c0"] == [(0.0, 1), (pytest.approx(5e-9), 0)]
    trace = Trace(changes)
    assert trace.edges("clk", rising=True) == [pytest.approx(2e-9)]
    assert trace.edges("clk", rising=False) == [pytest.approx(5e-9)]
    assert (trace.at("clk", 3e-9), trace.at("c0", 3e-9), trace.at("c0", 6e-9)) == (1, 1, 0)


@pytest.mark.parametrize("old,new", [
    ("$timescale 1 fs $end", "$timescale 1 ps $end"),
    ("$timescale 1 fs $end\n", ""),
    ("$enddefinitions $end\n", ""),
    ("#5000000\n", "#5x00000\n"),
    ("#5000000\n", "#1000000\n"),
    ("1!\n", "1%\n"),
    ("1!\n", "1 !\n"),
    ("0\"\n", "0\"\ngarbage\n"),
    ("$dumpvars\n", ""),
])
def test_read_vcd_garbled(tmp_path, old, new):
    assert old in KNOWN_VCD
    path = tmp_path / "garbled.vcd"
    path.write_text(KNOWN_VCD.replace(old, new, 1))
    with pytest.raises(AssertionError):
        read_vcd(str(path))


def test_read_vcd_missing(tmp_path):
    with pytest.raises(OSError):
        read_vcd(str(tmp_path / "missing.vcd"))


class Trace:
    def __init__(self, changes):
        self.changes = changes

    def at(self, name, time):
        value = None
        for when, state in self.changes[name]:
            if when > time:
                break
            value = state
        assert value is not None, f"{name} unknown at {time}"
        return value

    def setting_at(self, time):
        """(coarse, code) at a time."""
        code = sum(self.at(bit, time) << (5 - index) for index, bit in enumerate(CODE_BITS))
        return self.at("coarse", time), code

    def edges(self, name, rising, start=0.0, stop=float("inf")):
        found, previous = [], None
        for when, state in self.changes[name]:
            if previous is not None and state != previous and state == int(rising) \
                    and start < when <= stop:
                found.append(when)
            previous = state
        return found

    def transitions(self, name, start, stop):
        found, previous = [], self.changes[name][0][1]
        for when, state in self.changes[name][1:]:
            if state != previous and start < when < stop:
                found.append(when)
            previous = state
        return found

    def setting_changes(self, start, stop):
        return sorted({t for bit in SETTING_BITS for t in self.transitions(bit, start, stop)})


# ngspice runs

@pytest.fixture(scope="module")
def library():
    if not os.path.isfile(LIBRARY):
        subprocess.run(["make", "cosim"], cwd=ROOT, check=True)
    assert os.path.isfile(LIBRARY), f"{LIBRARY} not built"
    return LIBRARY


def substitute(text, pattern, replacement):
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count == 1, f"deck line {pattern!r} not found once"
    return text


def run_case(library, name, target, toggle):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found"
    folder = os.path.join(RUNS, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(DECK) as handle:
        deck = handle.read()
    assert re.search(r"^set num_threads=1$", deck, flags=re.MULTILINE), "deck runs threaded"
    deck = substitute(deck, r"^\.param target = .*$", f".param target = {target}")
    deck = substitute(deck, r"^\.param toggle = .*$", f".param toggle = {toggle}")
    deck = substitute(deck, r"^\.param coarse_step = .*$", f".param coarse_step = {COARSE_STEP}")
    deck = substitute(deck, r'simulation="[^"]*"', f'simulation="{library}"')
    with open(os.path.join(folder, "sar_cosim.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run([ngspice, "-b", "sar_cosim.sp"], cwd=folder,
                            capture_output=True, text=True, check=False, timeout=300)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(log)
    assert result.returncode == 0, log[-3000:]
    for failure in ("failed to load", "Cannot open", "rror", "WARNING: output scheduled"):
        assert failure not in log, f"{failure!r} in ngspice output:\n{log[-3000:]}"
    vcd = os.path.join(folder, "sar_cosim.vcd")
    assert os.path.isfile(vcd), "no VCD written"
    changes = read_vcd(vcd)
    assert sorted(changes) == sorted(SIGNALS)
    return Trace(changes)


def assert_reset_state(trace, time):
    assert trace.setting_at(time) == (1, RESET_CODE), f"setting at {time}"
    assert (trace.at("half", time), trace.at("cal_en", time), trace.at("done", time)) == (1, 0, 0)


@pytest.mark.parametrize("name,target,toggle,settings", CASES, ids=[case[0] for case in CASES])
def test_sar_cosim(library, name, target, toggle, settings):
    trace = run_case(library, name, target, toggle)
    falling = trace.edges("clk", rising=False)
    rising_clock = trace.edges("clk", rising=True)
    period = (rising_clock[-1] - rising_clock[0]) / (len(rising_clock) - 1)
    assert period == pytest.approx(CLOCK_PERIOD, rel=1e-3)
    assert falling[-1] > STOP - 2 * CLOCK_PERIOD, "run ended early"

    # rst_n as driven
    releases = trace.edges("rst_n", rising=True)
    assertions = trace.edges("rst_n", rising=False)
    assert releases == pytest.approx([t + 1e-9 for t in RELEASES], abs=0.5e-9)
    assert assertions == pytest.approx([t + 1e-9 for t in ASSERTIONS], abs=0.5e-9)

    # uncalibrated state before the first release, from the first falling clock edge on
    assert_reset_state(trace, 150e-9)

    # reset acts at once, ahead of the next falling clock edge
    for assertion in assertions:
        next_falling = min(t for t in falling if t > assertion)
        probe = assertion + 2e-9
        assert probe < next_falling
        assert_reset_state(trace, probe)

    # every setting change follows a falling clock edge by the model delay, or a reset
    for when in trace.setting_changes(falling[0], STOP + 1):
        after_edge = any(abs(when - edge - MODEL_DELAY) < 0.1e-9 for edge in falling)
        after_reset = any(0 < when - assertion <= 2e-9 for assertion in assertions)
        assert after_edge or after_reset, f"setting changes at {when} s"

    if toggle:
        assert len(trace.transitions("dec", releases[0], STOP)) > 400
    elif target in (0, 128):
        assert trace.transitions("dec", 20e-9, STOP) == []
        assert trace.at("dec", 20e-9) == (1 if target == 0 else 0)

    # the search after each release; the one after the second is cut short by the third reset
    ends = [assertions[0], assertions[1], STOP]
    for run, (release, end) in enumerate(zip(releases, ends)):
        after = [t for t in falling if release < t < end]
        # (falling edge number, setting loaded there): the coarse trial, then each decision
        events = [(1, (1, COARSE_CODE))] + list(zip(DECISION_EDGES, settings))
        events = [(n, setting) for n, setting in events if n <= len(after)]
        assert trace.setting_at(after[0] - 1e-9) == (1, RESET_CODE)

        # settings after each event, and changes at those edges only
        found = [trace.setting_at(after[n - 1] + 2e-9) for n, _ in events]
        assert found == [setting for _, setting in events], f"run {run}: settings {found}"
        loaded = [(1, RESET_CODE)] + [setting for _, setting in events]
        expected_times = [after[n - 1] + MODEL_DELAY for (n, new), old
                          in zip(events, loaded) if new != old]
        assert trace.setting_changes(release, end) == pytest.approx(expected_times, abs=0.1e-9)
        assert trace.setting_at(end - 1e-9) == loaded[-1]

        done_rise = trace.edges("done", rising=True, start=release, stop=end)
        cal_en_rise = trace.edges("cal_en", rising=True, start=release, stop=end)
        half_fall = trace.edges("half", rising=False, start=release, stop=end)
        assert cal_en_rise == pytest.approx([after[0] + MODEL_DELAY], abs=0.1e-9)
        assert half_fall == pytest.approx([after[0] + MODEL_DELAY], abs=0.1e-9)
        if len(after) < CYCLES_TO_DONE:
            # cut short after the coarse decision
            assert len(after) > DECISION_EDGES[0], f"run {run}: {len(after)}-cycle window"
            assert done_rise == [], f"done rose in a {len(after)}-cycle window"
            assert trace.transitions("cal_en", cal_en_rise[0], end) == []
            assert trace.transitions("half", half_fall[0], end) == []
            continue

        # done after exactly 188 falling edges, 1 ns model delay after the last
        assert len(done_rise) == 1, f"run {run}: done rises {done_rise}"
        done_time = done_rise[0]
        counted = [t for t in after if t <= done_time]
        assert len(counted) == CYCLES_TO_DONE, f"run {run}: done after {len(counted)} falling edges"
        assert abs((done_time - release) / period - CYCLES_TO_DONE) < 1
        assert done_time - counted[-1] == pytest.approx(MODEL_DELAY, abs=0.1e-9)
        assert len(events) == 8 and events[-1][0] == CYCLES_TO_DONE

        # cal_en and half held through all trials, switched back at done
        assert trace.transitions("cal_en", cal_en_rise[0], done_time) == []
        assert trace.transitions("half", half_fall[0], done_time) == []
        assert trace.edges("cal_en", rising=False, start=release, stop=end) == [done_time]
        assert trace.edges("half", rising=True, start=release, stop=end) == [done_time]

        # held until the next reset or the end
        assert trace.at("done", end - 1e-9) == 1
        assert trace.transitions("done", done_time, end) == []
