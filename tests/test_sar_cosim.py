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
SETTLE_FIRST, SETTLE_NEXT, VOTES = 36, 16, 8
CYCLES_TO_DONE = SETTLE_FIRST + VOTES + 5 * (SETTLE_NEXT + VOTES)
RESET_CODE = 0b100000

# rst_n edges in the deck, before the 1 ns bridge
RELEASES = (200e-9, 9200e-9, 12400e-9)
ASSERTIONS = (9000e-9, 12200e-9)
STOP = 21e-6

CODE_BITS = ["c5", "c4", "c3", "c2", "c1", "c0"]
SIGNALS = ["clk", "rst_n", "dec", "done", "cal_en", "half"] + CODE_BITS


def floor_search(keep):
    """Codes after each of the six decisions of an MSB-first search."""
    code, codes = 0, []
    for bit in range(5, -1, -1):
        trial = code | 1 << bit
        if keep(trial):
            code = trial
        codes.append(code | (1 << (bit - 1) if bit else 0))
    return codes


# name, target, toggle, codes after each decision
CASES = [
    ("target_1", 1, 0, floor_search(lambda trial: trial < 1)),
    ("target_21", 21, 0, floor_search(lambda trial: trial < 21)),
    ("target_42", 42, 0, floor_search(lambda trial: trial < 42)),
    ("target_63", 63, 0, floor_search(lambda trial: trial < 63)),
    ("stuck_0", 64, 0, floor_search(lambda trial: True)),
    ("stuck_1", 0, 0, floor_search(lambda trial: False)),
    # dec alternates every cycle: every 8-sample window is a 4-4 tie
    ("toggling", 64, 1, floor_search(lambda trial: False)),
]


def test_floor_search_reference():
    assert floor_search(lambda trial: trial < 21) == [16, 24, 20, 22, 21, 20]
    assert floor_search(lambda trial: True)[-1] == 63
    assert floor_search(lambda trial: False) == [16, 8, 4, 2, 1, 0]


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
    """Transitions per signal as [(time s, value)], first entry at t = 0."""
    codes, names, changes, time = {}, {}, {}, None
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"\$timescale\s+1\s*fs\s+\$end", text)
    assert match, "VCD timescale is not 1 fs"
    for line in text.splitlines():
        line = line.strip()
        var = re.match(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", line)
        if var:
            codes[var.group(1)] = var.group(2)
            names[var.group(2)] = var.group(1)
            changes[var.group(2)] = []
        elif line.startswith("#"):
            time = int(line[1:]) * FS
        elif line and line[0] in "01xXzZ" and line[1:] in codes:
            assert time is not None or line[1:] in codes
            value = int(line[0]) if line[0] in "01" else None
            changes[codes[line[1:]]].append((0.0 if time is None else time, value))
    return changes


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

    def code_at(self, time):
        return sum(self.at(bit, time) << (5 - index) for index, bit in enumerate(CODE_BITS))

    def edges(self, name, rising, start=0.0, stop=float("inf")):
        found, previous = [], None
        for when, state in self.changes[name]:
            if previous is not None and state != previous and state == int(rising) \
                    and start < when <= stop:
                found.append(when)
            previous = state
        return found

    def transitions(self, name, start, stop):
        return [when for when, _ in self.changes[name][1:] if start < when < stop]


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
    deck = substitute(deck, r"^\.param target = .*$", f".param target = {target}")
    deck = substitute(deck, r"^\.param toggle = .*$", f".param toggle = {toggle}")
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


@pytest.mark.parametrize("name,target,toggle,codes", CASES, ids=[case[0] for case in CASES])
def test_sar_cosim(library, name, target, toggle, codes):
    trace = run_case(library, name, target, toggle)
    falling = trace.edges("clk", rising=False)
    rising_clock = trace.edges("clk", rising=True)
    period = (rising_clock[-1] - rising_clock[0]) / (len(rising_clock) - 1)
    assert period == pytest.approx(CLOCK_PERIOD, rel=1e-3)

    # rst_n as driven
    releases = trace.edges("rst_n", rising=True)
    assertions = trace.edges("rst_n", rising=False)
    assert releases == pytest.approx([t + 1e-9 for t in RELEASES], abs=0.5e-9)
    assert assertions == pytest.approx([t + 1e-9 for t in ASSERTIONS], abs=0.5e-9)

    # uncalibrated state before the first release, from the first falling clock edge on
    assert trace.code_at(150e-9) == RESET_CODE
    assert (trace.at("half", 150e-9), trace.at("cal_en", 150e-9), trace.at("done", 150e-9)) == (1, 0, 0)

    # reset acts at once, ahead of the next falling clock edge
    for assertion in assertions:
        next_falling = min(t for t in falling if t > assertion)
        probe = assertion + 2e-9
        assert probe < next_falling
        assert trace.code_at(probe) == RESET_CODE
        assert (trace.at("half", probe), trace.at("cal_en", probe), trace.at("done", probe)) == (1, 0, 0)

    if toggle:
        assert len(trace.transitions("dec", releases[0], STOP)) > 300
    elif target in (0, 64):
        assert trace.transitions("dec", 20e-9, STOP) == []
        assert trace.at("dec", 20e-9) == (1 if target == 0 else 0)

    # the search after each release; the one after the second is cut short by the third reset
    ends = [assertions[0], assertions[1], STOP]
    for run, (release, end) in enumerate(zip(releases, ends)):
        done_rise = trace.edges("done", rising=True, start=release, stop=end)
        cycles_in_window = len([t for t in falling if release < t < end])
        if cycles_in_window < CYCLES_TO_DONE:
            assert done_rise == [], f"done rose in a {cycles_in_window}-cycle window"
            assert trace.at("cal_en", end - 1e-9) == 1 and trace.at("half", end - 1e-9) == 0
            continue
        assert len(done_rise) == 1, f"run {run}: done rises {done_rise}"
        done_time = done_rise[0]
        after = [t for t in falling if release < t <= done_time]
        assert len(after) == CYCLES_TO_DONE, f"run {run}: done after {len(after)} falling edges"
        assert abs((done_time - release) / period - CYCLES_TO_DONE) < 1
        # done follows its falling edge by the 1 ns model delay only
        assert done_time - after[-1] == pytest.approx(1e-9, abs=0.1e-9)

        # cal_en and half: switched at the first falling edge, held through all trials
        cal_en_rise = trace.edges("cal_en", rising=True, start=release, stop=end)
        half_fall = trace.edges("half", rising=False, start=release, stop=end)
        assert cal_en_rise == pytest.approx([after[0] + 1e-9], abs=0.1e-9)
        assert half_fall == pytest.approx([after[0] + 1e-9], abs=0.1e-9)
        assert trace.transitions("cal_en", cal_en_rise[0], done_time) == []
        assert trace.transitions("half", half_fall[0], done_time) == []
        assert trace.edges("cal_en", rising=False, start=release, stop=end) == [done_time]
        assert trace.edges("half", rising=True, start=release, stop=end) == [done_time]

        # code: reset value, then one change per decision at its falling edge
        assert trace.code_at(after[0] - 1e-9) == RESET_CODE
        decision_edges = [SETTLE_FIRST + VOTES + k * (SETTLE_NEXT + VOTES) for k in range(6)]
        assert decision_edges[-1] == CYCLES_TO_DONE
        code_changes = sorted({t for bit in CODE_BITS for t in trace.transitions(bit, release, end)})
        expected_times = [after[n - 1] + 1e-9 for n, old, new
                          in zip(decision_edges, [RESET_CODE] + codes[:-1], codes) if new != old]
        assert code_changes == pytest.approx(expected_times, abs=0.1e-9)
        found = [trace.code_at(after[n - 1] + 2e-9) for n in decision_edges]
        assert found == codes, f"run {run}: codes {found}, expected {codes}"

        # held until the next reset or the end
        assert trace.code_at(end - 1e-9) == codes[-1]
        assert trace.at("done", end - 1e-9) == 1
