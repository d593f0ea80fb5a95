"""Design run for E4 and B5: a core netlist at its lock in each coarse range, with ideal tail currents.

usage: python3 benches/pair_study.py RUN_DIR OUT_DIR [CORE_FILE]

RUN_DIR is a run folder of the im3 bench on the schematic at the corner (its
header.spice and cells.spice); CORE_FILE, when given, holds a lawtune_core
subcircuit that replaces the one in cells.spice. The core alone gets its three
tails from ideal currents in the DAC's output ratios (itail1 20, itail2 15,
itail_in 2 parts of 14 of the DAC's sum) and vcm from a source at 2/3 of vdd; the
comparator and 0.5 pF a side load BP. For each range the sum is bisected from
4 uA to STUDY_HI (120 uA unless set) until BP's phase at 20 MHz crosses zero
(the lock, small signal, calibration mode off); a range whose phase does not
change sign across that bracket, or whose records cannot be read, prints its
reason and the script exits non-zero after both ranges. At the lock the script
prints the DAC's sum, each loop pair's overdrive and gm/ID, the tuning exponent
(d ln fc / d ln I over a 10 % step of the tails), the least VDS - VDSsat of the
tails and of the loads, Q and gain, the input noise at fc, IM3 of two 25 mVpp
tones, and the core's supply current.
Outside CI: notes/im3-ranking.md.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_run  # noqa: E402
import im3  # noqa: E402
import lawtune_measure as measure  # noqa: E402

ISUM_LOW = "4e-6"  # the bisection's lower end, amperes of the DAC's sum

DECK = """* lawtune_core alone at its lock, range {coarse}
.include {header}
.include cells.spice
.param isum=40u
.param a_tone=0
.param slice={coarse}

vdd vdd 0 {{vdd}}
vvcm vcm 0 {{vdd*{vcm_ratio}}}
* the DAC's outputs
iin vdd itail_in {{isum*2/14}}
it1 vdd itail1 {{isum*20/14}}
it2 vdd itail2 {{isum*15/14}}
vslice ks 0 {{vdd*slice}}
rslice ks slice 100
vcalh chs 0 0
rcalh chs calh 100
vcalhb cbs 0 {{vdd}}
rcalhb cbs calhb 100

vlow d1 0 dc 0 ac 1 sin(0 {{a_tone}} {f_low})
vhigh dp d1 sin(0 {{a_tone}} {f_high})
vcmi icm 0 1.2
esp sp icm dp 0 0.5
esn sn icm dp 0 -0.5
rsp sp inp 500
rsn sn inn 500

xcore inp inn bpp bpn lpp lpn itail_in itail1 itail2 vcm calh calhb slice vdd 0 lawtune_core
vclk cks 0 0
rclk cks clk 100
xcomp clk clk bpp bpn dec decb vdd 0 lawtune_comp
cnp bpp 0 0.5p
cnn bpn 0 0.5p

.control
set wr_singlescale
set wr_vecnames
* BP's phase at 20 MHz at both ends of the bracket: the bisection stands only where it changes sign
alterparam isum = {lo}
reset
ac lin 3 19.99e6 20.01e6
let phase = ph(v(bpp) - v(bpn))
let x = phase[1]
echo phase_low = $&x
alterparam isum = {hi}
reset
ac lin 3 19.99e6 20.01e6
let phase = ph(v(bpp) - v(bpn))
let x = phase[1]
echo phase_high = $&x
set lo = {lo}
set hi = {hi}
let count = 0
repeat 18
  let mid = sqrt($lo * $hi)
  set mid_now = "$&mid"
  alterparam isum = $mid_now
  reset
  ac lin 3 19.99e6 20.01e6
  let phase = ph(v(bpp) - v(bpn))
  if phase[1] < 0
    set lo = "$mid_now"
  else
    set hi = "$mid_now"
  end
end
echo isum_lock $mid_now
op
{op_lines}
ac dec 400 4e6 80e6
let vbp = v(bpp) - v(bpn)
wrdata ac.dat vbp
noise v(bpp,bpn) vlow dec 200 10e6 40e6
setplot previous
wrdata noise.dat inoise_spectrum
alterparam a_tone = {amplitude}
reset
save v(bpp) v(bpn)
tran 0.1n {t_end} 0 1n
let vbp = v(bpp) - v(bpn)
wrdata two_tone.dat vbp
* the tuning exponent: fc again with the tails 10 % up
let up = 1.1 * $mid_now
set up_now = "$&up"
alterparam isum = $up_now
alterparam a_tone = 0
reset
ac dec 400 4e6 80e6
let vbp = v(bpp) - v(bpn)
wrdata ac_up.dat vbp
.endc
.end
"""


def devices(core):
    """(name, kind) of every MOS instance of the lawtune_core subcircuit text CORE."""
    found = re.findall(r"(?im)^(X\w+)\s+(?:\S+\s+){4}sky130_fd_pr__(n|p)fet_01v8", core)
    return [(name.lower(), kind) for name, kind in found]


def op_lines(names):
    lines = []
    for name, kind in names:
        ref = f"@m.xcore.{name}.msky130_fd_pr__{kind}fet_01v8"
        if re.match(r"xmt|xmf|xmc", name):
            lines += [f"let x = 1000 * (abs({ref}[vds]) - abs({ref}[vdsat]))", f"echo margin_{name} = $&x"]
        if re.match(r"xm[12][pn]$|xm[12]s[pn]$|xmbp$|xmg1p$", name):
            lines += [f"let x = {ref}[vgs] - {ref}[vth]", f"echo vov_{name} = $&x",
                      f"let x = {ref}[gm] / {ref}[id]", f"echo gmid_{name} = $&x"]
    lines += ["let x = -i(vdd)", "echo idd = $&x"]
    return "\n".join(lines)


def core_text(cells, core_file):
    """(cells, core): CELLS with its lawtune_core replaced by CORE_FILE's when given, and that subcircuit."""
    pattern = r"(?ims)^\.subckt lawtune_core .*?^\.ends"
    if not core_file:
        match = re.search(pattern, cells)
        if not match:
            raise SystemExit("pair_study: cells.spice has no lawtune_core")
        return cells, match.group(0)
    match = re.search(pattern, measure.read_text("pair_study", core_file))
    if not match:
        raise SystemExit(f"pair_study: {core_file} has no lawtune_core")
    cells, count = re.subn(pattern + r"[^\n]*", lambda _: match.group(0), cells)
    if count != 1:
        raise SystemExit("pair_study: cells.spice has no lawtune_core")
    return cells, match.group(0)


def bracket_high():
    """The bracket's upper end in amperes, as text for the deck and as a number."""
    text = os.environ.get("STUDY_HI", "120e-6")
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"pair_study: STUDY_HI = {text!r} is not a number")
    if not value > float(ISUM_LOW):
        raise SystemExit(f"pair_study: STUDY_HI = {text} lies not above {ISUM_LOW}")
    return text, value


def main(run_dir, out_dir, core_file=None):
    cells, core = core_text(measure.read_text("pair_study", os.path.join(run_dir, "cells.spice")), core_file)
    hi_text, hi = bracket_high()
    unread = []
    for coarse in (0, 1):
        folder = os.path.join(out_dir, f"range{coarse}")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "cells.spice"), "w") as handle:
            handle.write(cells)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        deck = DECK.format(coarse=coarse, header=os.path.abspath(os.path.join(run_dir, "header.spice")),
                           f_low=im3.TONES[0], f_high=im3.TONES[1], amplitude=im3.TONE_AMPLITUDE,
                           t_end=im3.T_TWO_TONE, lo=ISUM_LOW, hi=hi_text,
                           vcm_ratio=os.environ.get("STUDY_VCM", "2/3"), op_lines=op_lines(devices(core)))
        try:
            print(report(folder, coarse, bench_run.ngspice("pair_study", folder, "study", deck), hi))
        except (ValueError, SystemExit) as error:
            print(f"range {coarse}: no lock read: {error}")
            unread.append(coarse)
    if unread:
        raise SystemExit(f"pair_study: no lock read in range {' and '.join(map(str, unread))}")


def read_log(log):
    """(isum at the lock, BP's phase at 20 MHz at the bracket's low and high ends in radians, the log's
    'name = value' figures as numbers) from a study log."""
    values = {}
    for name, text in re.findall(r"(?m)^(\w+) = (\S+)$", log):
        try:
            values[name] = float(text)
        except ValueError:
            raise ValueError(f"log: {name} = {text} is not a number")
        if not math.isfinite(values[name]):
            raise ValueError(f"log: {name} = {text} is not finite")
    match = re.search(r"(?m)^isum_lock (\S+)", log)
    if not match:
        raise ValueError("log: no isum_lock line")
    try:
        isum = float(match.group(1))
    except ValueError:
        raise ValueError(f"log: isum_lock {match.group(1)} is not a number")
    for name in ("phase_low", "phase_high", "idd"):
        if name not in values:
            raise ValueError(f"log: no {name} line")
    return isum, values.pop("phase_low"), values.pop("phase_high"), values


def check_bracket(isum, phase_low, phase_high, low, high):
    """Refuse a bisection whose bracket LOW..HIGH does not hold the lock: BP's phase at 20 MHz must lie below
    zero at LOW (fc under 20 MHz) and at or above it at HIGH, as the bisection's rule reads it."""
    if not (phase_low < 0 <= phase_high):
        raise ValueError(f"BP's phase at 20 MHz reads {math.degrees(phase_low):.1f} deg at {low * 1e6:g} uA and "
                         f"{math.degrees(phase_high):.1f} deg at {high * 1e6:g} uA: no sign change, the lock lies "
                         f"outside {low * 1e6:g} .. {high * 1e6:g} uA")
    if not low <= isum <= high:
        raise ValueError(f"isum_lock {isum:.4g} outside the bracket {low:.4g} .. {high:.4g}")


def least_margins(values):
    """(tails, loads): the least VDS - VDSsat in mV of the tails (margin_xmt*) and of the other margins."""
    margins = {k: v for k, v in values.items() if k.startswith("margin_")}
    tails = [v for k, v in margins.items() if k.startswith("margin_xmt")]
    loads = [v for k, v in margins.items() if not k.startswith("margin_xmt")]
    if not tails or not loads:
        raise ValueError("log: no margin of the tails or of the loads")
    return min(tails), min(loads)


def tuning_exponent(fc, fc_up, step=1.1):
    """d ln fc / d ln I from fc at the lock and FC_UP with the tails STEP times larger."""
    if not (fc > 0 and fc_up > 0):
        raise ValueError("fc: not positive")
    return math.log(fc_up / fc) / math.log(step)


def pairs_text(values):
    """'name vov/gmid' of each pair whose overdrive the log gives, in the log's order."""
    out = []
    for key, vov in values.items():
        if key.startswith("vov_"):
            name = key[4:]
            if "gmid_" + name not in values:
                raise ValueError(f"log: vov_{name} without gmid_{name}")
            out.append(f"{name} {vov:.3f}/{values['gmid_' + name]:.1f}")
    if not out:
        raise ValueError("log: no pair's overdrive")
    return " ".join(out)


def line(coarse, isum, fc, q, gain_db, noise, im3_dbc, values, exponent):
    tails, loads = least_margins(values)
    return (f"range {coarse}: isum {isum * 1e6:.1f} uA, fc {fc / 1e6:.3f} MHz, q {q:.2f}, gain {gain_db:.2f} dB, "
            f"noise {noise * 1e9:.1f} nV, im3 {im3_dbc:.2f} dBc, idd {values['idd'] * 1e6:.0f} uA, "
            f"exponent {exponent:.2f}, tails {tails:.0f} mV, loads {loads:.0f} mV; vov/gmid {pairs_text(values)}")


def report(folder, coarse, log, high):
    """The range's line from its log and records in FOLDER; ValueError when any is missing or garbled or
    the bisection's bracket 4 uA .. HIGH does not hold the lock."""
    isum, phase_low, phase_high, values = read_log(log)
    check_bracket(isum, phase_low, phase_high, float(ISUM_LOW), high)
    freq, vectors = measure.read_wrdata(os.path.join(folder, "ac.dat"), ["vbp"])
    fc, q, gain_db = measure.bandpass(freq, vectors["vbp"])
    freq, vectors = measure.read_wrdata(os.path.join(folder, "ac_up.dat"), ["vbp"])
    exponent = tuning_exponent(fc, measure.bandpass(freq, vectors["vbp"]).fc)
    freq, vectors = measure.read_wrdata(os.path.join(folder, "noise.dat"), ["inoise_spectrum"])
    noise = measure.value_at(freq, vectors["inoise_spectrum"], fc)
    t, vectors = measure.read_wrdata(os.path.join(folder, "two_tone.dat"), ["vbp"])
    im3_dbc = measure.im3(t, vectors["vbp"], *im3.TONES, im3.T_TWO_TONE_START)[0]
    return line(coarse, isum, fc, q, gain_db, noise, im3_dbc, values, exponent)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
