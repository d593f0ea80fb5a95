"""Core bench: lawtune_core alone, its tails fed the DAC's currents by ideal sources, read at the setting that
the calibration's rule finds on .ac at the corner."""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_run  # noqa: E402
import drift  # noqa: E402
import lawtune_measure as measure  # noqa: E402
from lawtune_measure import checked, fallbacks, gmin_stepped  # noqa: E402,F401  (the op reading)

ROOT = drift.ROOT
BENCH_CURRENT = 10e-6   # the IP's bias input (ibias), as the whole-IP benches give it
HALF_UNITS = 0.46       # ip/lawtune_dac.spice: the half cell's two series units in weak inversion
COMPARATOR_CAP = (11, 11)  # MIM W, L: 0.25 pF, the comparator's idle gate load (XV1: 7.5 x 4 um at 8.3 fF/um2)
BRANCH_SWEEP = (0.2e-6, 40e-6, 0.05e-6)

# the bias's design equation, with its kit values from a .dc of the five kit devices it names.
# Range L: I_ref = (a_A + a_B) I_b - (s_A + s_B) I_bench - s_V I_v; range H: I_ref = a_A I_b - s_A I_bench - s_V I_v.
# I_b is the beta multiplier's branch current, where V_GS(XN1, I_b) = V_GS(XN2, I_b) + I_b R(XR) (K = 4; in the
# square law I_b = 1 / (2 mu_n Cox (W/L)_XN1 R^2)); I_v = (vdd - V_GS(XNV, I_v)) / R(XRV). a_A, a_B: XP3A and XP3B
# over XP1; s_A, s_B: XMSUBA and XMSUB over XM1; s_V: XMSV over XNV. The PMOS mirrors are taken as exact,
# and XN2's drain sits at its gate (p1 in the block, about 0.1 V lower at L = 8).
EQUATION = """* lawtune_bias's design equation at the corner: the multiplier's gate-source drops and the supply branch
.include {header}
vsup vdd 0 {{vdd}}
ibranch vdd sense dc 1u
vsense sense n1 0
XN1 n1 n1 0 0 {XN1}
fcopy vdd g2 vsense 1
XN2 g2 g2 rs 0 {XN2}
XR rs 0 0 {XR}
vsupply vdd rv 0
XRV rv nv 0 {XRV}
XNV nv nv 0 0 {XNV}
.control
set wr_singlescale
set wr_vecnames
dc ibranch {start} {stop} {step}
let drop = v(n1) - v(g2)
let isupply = i(vsupply)
wrdata bias_equation.dat drop isupply
.endc
.end
"""

HEAD = """* lawtune_core alone at the setting the calibration's rule finds on .ac, the DAC's currents ideal
.include {header}
.include {netlist}
.param code={coarse_code}
.param slice=1
.param half=0
.param cal_mode=1

vdd vdd 0 {{vdd}}
vddd vddd 0 {{vddd}}

* vcm: 2/3 of vdd behind the bias divider's 161 and 322 kohm in parallel, and its 1.8 pF filter
vvcm vcm_source 0 {{2*vdd/3}}
rvcm vcm_source vcm 107k
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* tails: the DAC's PMOS outputs source (fixed + code + 0.46 half) units into each tail diode
itail1 vdd itail1 dc {{{tail}*{ratio_1}}}
itail2 vdd itail2 dc {{{tail}*{ratio_2}}}
itail_in vdd itail_in dc {{{tail}*{ratio_in}}}

* slice and calibration mode from the logic supply through driver resistance
vslice ks 0 {{vddd*slice}}
rslice ks slice 100
vcalh chs 0 {{vddd*cal_mode}}
rcalh chs calh 100
vcalhb cbs 0 {{vddd*(1-cal_mode)}}
rcalhb cbs calhb 100

xcore inp inn bpp bpn lpp lpn itail_in itail1 itail2 vcm calh calhb slice vdd 0 lawtune_core

* next stage: 0.5 pF a side and the comparator's input
cnp bpp 0 0.5p
cnn bpn 0 0.5p
xccp bpp 0 sky130_fd_pr__cap_mim_m3_1 W={cap_w} L={cap_l}
xccn bpn 0 sky130_fd_pr__cap_mim_m3_1 W={cap_w} L={cap_l}

* differential input through 500 ohm a side at 1.2 V
vac dp 0 dc 0 ac 1
vicm icm 0 1.2
esp sp icm dp 0 0.5
esn sn icm dp 0 -0.5
rsp sp inp 500
rsn sn inn 500

* the common modes start at vcm, the tail diodes conducting and the pairs' sources a gate-source drop below
* vcm, so that each operating point converges as a DC solution, on the extracted core too
.nodeset v(bpp)={{2*vdd/3}} v(bpn)={{2*vdd/3}} v(lpp)={{2*vdd/3}} v(lpn)={{2*vdd/3}}
.nodeset v(itail1)=0.65 v(itail2)=0.65 v(itail_in)=0.65
.nodeset v(xcore.s1)={{2*vdd/3-0.8}} v(xcore.s2)={{2*vdd/3-0.8}} v(xcore.sib)={{2*vdd/3-0.8}}
.nodeset v(xcore.sia1)={{2*vdd/3-0.8}} v(xcore.sia2)={{2*vdd/3-0.8}}

.control
set wr_singlescale
set wr_vecnames
{search}

* the found setting with the half cell on and calibration mode off, as after done
alterparam half = 1
alterparam cal_mode = 0
alterparam slice = $coarse_now
alterparam code = $code_now
reset
{held_ac}
let vbp = v(bpp) - v(bpn)
wrdata found.dat vbp
.endc
.end
"""
HELD_AC = "ac dec 400 5e6 60e6"


def devices(text, subckt):
    """{NAME: (nodes, model, parameters)} of the X lines of SUBCKT in TEXT; parameters is {key: text} in lower
    case, with comments and continuations handled."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(subckt)}\s.*?$(.*?)^\.ends\b", text)
    if not body:
        raise ValueError(f"no subcircuit {subckt}")
    lines = []
    for line in body[1].split("\n"):
        line = re.sub(r"\s\$.*$", "", line).strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found = {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(positional) < 2:
            raise ValueError(f"{subckt}: unreadable line {line!r}")
        found[words[0].upper()] = (positional[:-1], positional[-1], parameters)
    return found


def _size(table, name, key):
    if name not in table:
        raise ValueError(f"no device {name}")
    try:
        value = float(table[name][2][key])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{name}: no numeric {key}") from error
    if not value > 0:
        raise ValueError(f"{name}: {key} not positive")
    return value


def width_ratio(table, name, reference):
    """W of NAME over W of REFERENCE, two devices of one length and model."""
    if table.get(name, (0, 0))[1] != table.get(reference, (0, 1))[1] or _size(table, name, "l") != _size(table, reference, "l"):
        raise ValueError(f"{name} and {reference}: not one model and length")
    return _size(table, name, "w") / _size(table, reference, "w")


def dac_law(text):
    """The DAC's counts from its netlist TEXT: {'fixed', 'reference', 'itail1', 'itail2', 'itail_in'}: the fixed
    part's and the input diode's units (of XC0M, the one-unit cell) and each output over the PMOS diode XMD."""
    table = devices(text, "lawtune_dac")
    return {"fixed": width_ratio(table, "XFM", "XC0M"), "reference": width_ratio(table, "XMI", "XC0M"),
            "itail1": width_ratio(table, "XMO1", "XMD"), "itail2": width_ratio(table, "XMO2", "XMD"),
            "itail_in": width_ratio(table, "XMOI", "XMD")}


def bias_law(text):
    """The bias's counts from its netlist TEXT (see EQUATION), and the five kit devices' models and sizes."""
    table = devices(text, "lawtune_bias")
    law = {"a_A": width_ratio(table, "XP3A", "XP1"), "a_B": width_ratio(table, "XP3B", "XP1"),
           "s_A": width_ratio(table, "XMSUBA", "XM1"), "s_B": width_ratio(table, "XMSUB", "XM1"),
           "s_V": width_ratio(table, "XMSV", "XNV")}
    kit = {}
    for name in ("XN1", "XN2", "XR", "XRV", "XNV"):
        if name not in table:
            raise ValueError(f"no device {name}")
        _, model, parameters = table[name]
        kit[name] = " ".join([model, *(f"{key}={value}" for key, value in parameters.items())])
    return law, kit


def branch_current(current, drop):
    """I_b where DROP = V_GS(XN1) - V_GS(XN2) - I R falls through zero over the swept CURRENT, interpolated."""
    current = np.asarray(current, dtype=float)
    drop = np.asarray(drop, dtype=float)
    if current.ndim != 1 or current.size < 2 or drop.shape != current.shape:
        raise ValueError("branch sweep: need two equal 1-D arrays")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(drop))) or np.any(np.diff(current) <= 0):
        raise ValueError("branch sweep: non-finite or not rising")
    falls = np.flatnonzero((drop[:-1] > 0) & (drop[1:] <= 0))
    if falls.size != 1:
        raise ValueError(f"branch sweep: the drops cross {falls.size} times from above, expected once")
    k = falls[0]
    return float(current[k] + drop[k] * (current[k + 1] - current[k]) / (drop[k] - drop[k + 1]))


def reference_currents(law, branch, supply, bench=BENCH_CURRENT):
    """{coarse: I_ref} into the DAC's diode, range L (0) and range H (1), by the equation."""
    low = (law["a_A"] + law["a_B"]) * branch - (law["s_A"] + law["s_B"]) * bench - law["s_V"] * supply
    high = law["a_A"] * branch - law["s_A"] * bench - law["s_V"] * supply
    if not (low > 0 and high > 0):
        raise ValueError(f"reference current not positive: {low:.3g} A in range L, {high:.3g} A in range H")
    return {0: low, 1: high}


def tail_currents(dac, lsb, code, half):
    """{port: current} from the DAC at CODE and HALF, LSB amperes a unit."""
    if not (0 <= code <= 63 and code == int(code)) or half not in (0, 1):
        raise ValueError(f"code {code}, half {half}: not a setting")
    units = dac["fixed"] + code + HALF_UNITS * half
    return {port: units * lsb * dac[port] for port in ("itail1", "itail2", "itail_in")}


def lsb_currents(folder, header, law, kit):
    """{coarse: LSB current} at the corner in HEADER, from the equation's .dc."""
    start, stop, step = BRANCH_SWEEP
    deck = EQUATION.format(header=header, start=f"{start:g}", stop=f"{stop:g}", step=f"{step:g}", **kit)
    checked("core", bench_run.ngspice("core", folder, "bias_equation", deck))
    current, vectors = measure.read_wrdata(os.path.join(folder, "bias_equation.dat"), ["drop", "isupply"])
    branch = branch_current(current, vectors["drop"])
    supply = float(np.interp(branch, current, vectors["isupply"]))
    if not supply > 0:
        raise ValueError(f"supply branch current {supply:.3g} A: not positive")
    return branch, supply, reference_currents(law, branch, supply)


def core_deck(header, netlist, lsb, dac):
    """The search-and-read deck of the core alone, LSB = {coarse: amperes}."""
    tail = f"({dac['fixed']:g}+code+{HALF_UNITS:g}*half)*(slice*{lsb[1]:.6e}+(1-slice)*{lsb[0]:.6e})"
    search = drift.SEARCH.format(coarse_code=drift.COARSE_CODE, vote_ac=drift.VOTE_AC,
                                 bits=" ".join(str(bit) for bit in drift.BITS))
    return HEAD.format(header=header, netlist=netlist, coarse_code=drift.COARSE_CODE, tail=tail,
                       ratio_1=f"{dac['itail1']:.6g}", ratio_2=f"{dac['itail2']:.6g}",
                       ratio_in=f"{dac['itail_in']:.6g}", cap_w=COMPARATOR_CAP[0], cap_l=COMPARATOR_CAP[1],
                       search=search, held_ac=HELD_AC)


def read_found(folder, log):
    """(coarse, code, BandPass) of the session: its 'found' line replayed from its trials' records by the
    calibration's rule (drift.replay), and the found setting's response."""
    coarse, code = drift.replay(folder, *drift.found_line(log))
    freq, vectors = measure.read_wrdata(os.path.join(folder, "found.dat"), ["vbp"])
    return coarse, code, measure.bandpass(freq, vectors["vbp"])


def main():
    folder = bench_run.environment("core", "SIGNOFF_DIR")
    header = bench_run.environment("core", "SIGNOFF_HEADER")
    netlist = bench_run.environment("core", "SIGNOFF_NETLIST")
    dac = dac_law(measure.read_text("core", os.path.join(ROOT, "ip", "lawtune_dac.spice")))
    law, kit = bias_law(measure.read_text("core", os.path.join(ROOT, "ip", "lawtune_bias.spice")))

    branch, supply, reference = lsb_currents(folder, header, law, kit)
    lsb = {coarse: current / dac["reference"] for coarse, current in reference.items()}
    print(f"bias_branch_ua = {branch * 1e6:.4f}")
    print(f"bias_supply_ua = {supply * 1e6:.4f}")
    print(f"reference_l_ua = {reference[0] * 1e6:.4f}")
    print(f"reference_h_ua = {reference[1] * 1e6:.4f}")

    log = checked("core", bench_run.ngspice("core", folder, "core", core_deck(header, netlist, lsb, dac)))
    coarse, code, found = read_found(folder, log)
    tails = tail_currents(dac, lsb[coarse], code, 1)
    print(f"op_gmin_stepped = {gmin_stepped(log)}")
    print(f"coarse = {coarse}")
    print(f"code = {code}")
    print(f"itail1_ua = {tails['itail1'] * 1e6:.3f}")
    print(f"fc_mhz = {found.fc / 1e6:.4f}")
    print(f"q = {found.q:.3f}")
    print(f"gain_db = {found.gain_db:.3f}")
    if not math.isfinite(found.q):
        raise SystemExit("core: Q not finite")


if __name__ == "__main__":
    main()
