"""Drift bench: at the corner's process and supply, the setting that the calibration's rule finds by .ac at a
calibration temperature, held while the temperature sweeps -40 to 85 C, and at the corner's temperature held
through a 0.1 V supply step."""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_run  # noqa: E402
import lawtune_measure as measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_TARGET = 20e6
COARSE_CODE = 20            # rtl/lawtune_sar.sv: the code held for the coarse vote
BITS = (32, 16, 8, 4, 2, 1)  # the SAR's current bits, MSB first
CAL_TEMPS = (-40, 27, 85)   # calibration temperatures
TEMPS = (-40, -10, 27, 55, 85)  # the held setting's sweep, the calibration temperatures among them
SUPPLY_RANGE = (1.7, 1.9)
SUPPLY_STEP = 0.1
PHASE_LIMIT = 0.75 * math.pi  # a trial's BP against the tone, beyond which the vote is refused

HEAD = """* lawtune drift at one corner: {what}
.include {header}
.include {netlist}
.param code=0
.param slice=0
.include {root}/benches/analog_fixture.inc

* differential input through 500 ohm a side at 1.2 V
vac dp 0 dc 0 ac 1
vcm icm 0 1.2
esp sp icm dp 0 0.5
esn sn icm dp 0 -0.5
rsp sp inp 500
rsn sn inn 500

.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""
# a trial's vote: BP's phase against the input at the tone (the middle point of five), as the comparator
# reads it at the tone's rising zero crossing (positive: BP leads, fc above the tone)
VOTE_AC = "ac lin 5 19.9e6 20.1e6"
# the held setting's response, wide enough for a 25 % drift either way
HELD_AC = "ac dec 400 12e6 34e6"

# the SAR's search in one session: calibration mode on and the half cell off during the trials; each
# trial's response is written for the bench to replay the rule on, and the session's result is echoed
# (the session's state is kept in string variables: each analysis makes a new plot, and vectors
# made with let stay in the plot they were made in)
SEARCH = """alterparam half = 0
alterparam cal_mode = 1
alterparam slice = 1
alterparam code = {coarse_code}
reset
{vote_ac}
let vbp = v(bpp) - v(bpn)
wrdata trial_1_{coarse_code}.dat vbp
let phase = ph(vbp)
set coarse_now = 0
if phase[2] < 0
  set coarse_now = 1
end
alterparam slice = $coarse_now
set code_now = 0
foreach bit {bits}
  let trial = $code_now + $bit
  set trial_now = "$&trial"
  alterparam code = $trial_now
  reset
  {vote_ac}
  let vbp = v(bpp) - v(bpn)
  wrdata trial_{{$coarse_now}}_{{$trial_now}}.dat vbp
  let phase = ph(vbp)
  if phase[2] < 0
    set code_now = "$trial_now"
  end
end
echo found $coarse_now $code_now"""

# the held settings' responses, one session a temperature and supply: half cell on, calibration mode off
HELD = """alterparam half = 1
alterparam cal_mode = 0
{settings}"""
HELD_ONE = """alterparam slice = {coarse}
alterparam code = {code}
reset
{held_ac}
let vbp = v(bpp) - v(bpn)
wrdata {name}.dat vbp"""


def search(below):
    """(coarse, code) by the SAR's rule (rtl/lawtune_sar.sv): the coarse bit kept (range H) when BELOW(1,
    COARSE_CODE) says fc lies below the target, then each code bit MSB first, set on trial and kept when
    BELOW(coarse, trial) says so. BELOW(coarse, code) is a trial's vote, with the half cell off."""
    coarse = 1 if below(1, COARSE_CODE) else 0
    code = 0
    for bit in BITS:
        if below(coarse, code | bit):
            code |= bit
    return coarse, code


def supply_steps(vdd):
    """The supplies 0.1 V from VDD that stay within 1.7 to 1.9 V."""
    low, high = SUPPLY_RANGE
    steps = [round(vdd + sign * SUPPLY_STEP, 3) for sign in (-1, 1)]
    steps = [v for v in steps if low - 1e-9 <= v <= high + 1e-9]
    if not steps:
        raise ValueError(f"vdd {vdd} V: no 0.1 V step stays within {low} to {high} V")
    return steps


def worst_drift(fc, reference):
    """(key, percent) of the largest |fc[key] / fc[reference] - 1| over FC's keys."""
    if reference not in fc:
        raise ValueError(f"no centre frequency at {reference!r}")
    base = fc[reference]
    if not base > 0:
        raise ValueError(f"centre frequency at {reference!r} not positive")
    return measure.worst({key: 100 * abs(value / base - 1) for key, value in fc.items()}, "max")


def corner_header(text, temp, vdd):
    """signoff's header TEXT at temperature TEMP and supplies VDD (vdd and vddd), each line replaced once."""
    for pattern, line in ((r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}"),
                          (r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}"),
                          (r"^\.param[ \t]+vddd[ \t]*=[ \t]*\S+[ \t]*$", f".param vddd={vdd:g}")):
        text, count = re.subn(pattern, line, text, flags=re.M | re.I)
        if count != 1:
            raise ValueError(f"header: {count} lines match {pattern!r}, expected 1")
    return text


def replay(folder, coarse, code):
    """The search's result replayed from its trials' responses, TRIAL_COARSE_CODE.dat in FOLDER, by the
    calibration's rule; it must agree with the session's own (COARSE, CODE)."""
    def below(trial_coarse, trial_code):
        freq, vectors = measure.read_wrdata(os.path.join(folder, f"trial_{trial_coarse}_{trial_code}.dat"), ["vbp"])
        phase = measure.phase_at(freq, vectors["vbp"], F_TARGET)
        # a bandpass with its lag stays well inside +-135 deg of the input; beyond, BP is inverted or lost
        if abs(phase) >= PHASE_LIMIT:
            raise ValueError(f"trial {trial_coarse}, {trial_code}: BP at {math.degrees(phase):.1f} deg from the tone")
        return phase < 0
    found = search(below)
    if found != (coarse, code):
        raise ValueError(f"search session found {coarse}, {code}; its trials replayed give {found[0]}, {found[1]}")
    return found


def found_line(log):
    """(coarse, code) from the search session's 'found C K' line."""
    lines = re.findall(r"(?m)^found\s+(\S+)\s+(\S+)\s*$", log)
    if len(lines) != 1:
        raise ValueError(f"search log: {len(lines)} 'found' lines, expected 1")
    try:
        coarse, code = (float(value) for value in lines[0])
    except ValueError as error:
        raise ValueError(f"search log: unreadable 'found' line {lines[0]}") from error
    if coarse not in (0, 1) or code != int(code) or not 0 <= code <= 63:
        raise ValueError(f"search log: found {coarse}, {code} is not a setting")
    return int(coarse), int(code)


class Runs:
    """ngspice sessions of the IP's analog blocks at one process, each temperature and supply in its own
    header and run folder."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header_text = header
        self.netlist = netlist
        self.count = 0

    def session(self, what, temp, vdd, control):
        self.count += 1
        name = f"drift_{self.count:02d}"
        path = os.path.join(self.folder, name)
        os.makedirs(path, exist_ok=True)
        with open(os.path.join(path, "header.spice"), "w") as handle:
            handle.write(corner_header(self.header_text, temp, vdd))
        spiceinit = os.path.join(self.folder, ".spiceinit")
        if os.path.exists(spiceinit):
            with open(spiceinit) as source, open(os.path.join(path, ".spiceinit"), "w") as target:
                target.write(source.read())
        deck = HEAD.format(what=what, header="header.spice", netlist=self.netlist, root=ROOT, control=control)
        return path, bench_run.ngspice("drift", path, "drift", deck)

    def search(self, temp, vdd):
        """The setting the calibration's rule finds at TEMP and VDD."""
        control = SEARCH.format(coarse_code=COARSE_CODE, vote_ac=VOTE_AC, bits=" ".join(str(bit) for bit in BITS))
        path, log = self.session(f"search at {temp:g} C, {vdd:g} V", temp, vdd, control)
        return replay(path, *found_line(log))

    def held(self, temp, vdd, settings):
        """{setting: fc} of the distinct SETTINGS held at TEMP and VDD."""
        settings = sorted(set(settings))
        names = {setting: f"held_{setting[0]}_{setting[1]}" for setting in settings}
        control = HELD.format(settings="\n".join(HELD_ONE.format(coarse=coarse, code=code, held_ac=HELD_AC,
                                                                 name=names[coarse, code])
                                                 for coarse, code in settings))
        path, _ = self.session(f"held at {temp:g} C, {vdd:g} V", temp, vdd, control)
        fc = {}
        for setting in settings:
            freq, vectors = measure.read_wrdata(os.path.join(path, f"{names[setting]}.dat"), ["vbp"])
            fc[setting] = measure.bandpass(freq, vectors["vbp"]).fc
        return fc


def main():
    folder = bench_run.environment("drift", "SIGNOFF_DIR")
    header_path = bench_run.environment("drift", "SIGNOFF_HEADER")
    netlist = bench_run.environment("drift", "SIGNOFF_NETLIST")
    vdd = float(bench_run.environment("drift", "SIGNOFF_VDD"))
    temp = float(bench_run.environment("drift", "SIGNOFF_TEMP"))
    if temp not in CAL_TEMPS:
        raise SystemExit(f"drift: corner temperature {temp:g} C is not a calibration temperature {CAL_TEMPS}")
    with open(header_path) as handle:
        runs = Runs(folder, handle.read(), netlist)

    # the setting found at each calibration temperature, held over the sweep
    found = {t_cal: runs.search(t_cal, vdd) for t_cal in CAL_TEMPS}
    held = {t: runs.held(t, vdd, found.values()) for t in TEMPS}
    worst = {}
    table = ["cal_temp,temp,coarse,code,fc_hz"]
    for t_cal in CAL_TEMPS:
        setting = found[t_cal]
        fc = {t: held[t][setting] for t in TEMPS}
        table += [f"{t_cal:g},{t:g},{setting[0]},{setting[1]},{fc[t]:.1f}" for t in TEMPS]
        key, pct = worst_drift(fc, t_cal)
        tag = f"cal_{'m' if t_cal < 0 else ''}{abs(t_cal):g}"
        print(f"coarse_{tag} = {setting[0]}")
        print(f"code_{tag} = {setting[1]}")
        for t in TEMPS:
            print(f"fc_mhz_{tag}_at_{'m' if t < 0 else ''}{abs(t):g} = {fc[t] / 1e6:.4f}")
        print(f"drift_pct_{tag} = {pct:.3f}")
        print(f"drift_worst_temp_{tag} = {key:g}")
        worst[t_cal] = pct
    held_setting, fc_cal = found[temp], held[temp][found[temp]]
    print(f"drift_pct = {measure.worst(worst, 'max')[1]:.3f}")
    # for the datasheet's plot
    with open(os.path.join(folder, "drift_fc.csv"), "w") as handle:
        handle.write("\n".join(table) + "\n")

    # the corner's own calibration held through a 0.1 V step of both supplies
    steps = {}
    for v in supply_steps(vdd):
        fc_step = runs.held(temp, v, [held_setting])[held_setting]
        steps[v] = 100 * abs(fc_step / fc_cal - 1)
        print(f"fc_mhz_supply_{v:g} = {fc_step / 1e6:.4f}")
        print(f"supply_step_pct_{v:g} = {100 * (fc_step / fc_cal - 1):.3f}")
    print(f"supply_step_pct = {measure.worst(steps, 'max')[1]:.3f}")
    print(f"runs = {runs.count}")


if __name__ == "__main__":
    main()
