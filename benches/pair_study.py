"""Design run for E4 and B5: a core netlist at its lock in each coarse range, with ideal tail currents.

usage: python3 benches/pair_study.py RUN_DIR OUT_DIR [CORE_FILE]

RUN_DIR is a run folder of the im3 bench on the schematic at the corner (its
header.spice and cells.spice); CORE_FILE, when given, holds a lawtune_core
subcircuit that replaces the one in cells.spice. The core alone gets its three
tails from ideal currents in the DAC's output ratios (itail1 20, itail2 15,
itail_in 2 parts of 14 of the DAC's sum) and vcm from a source at 2/3 of vdd; the
comparator and 0.5 pF a side load BP. For each range the sum is bisected until
BP's phase at 20 MHz crosses zero (the lock, small signal, calibration mode
off); there the script prints the DAC's sum, each loop pair's overdrive and
gm/ID, the tuning exponent (d ln fc / d ln I over a 10 % step of the tails), the least VDS - VDSsat of the tails and of the loads, Q and gain, the
input noise at fc, IM3 of two 25 mVpp tones, and the core's supply current.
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
set lo = 4e-6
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
    if not core_file:
        match = re.search(r"(?ims)^\.subckt lawtune_core .*?^\.ends", cells)
        return cells, match.group(0)
    new = open(core_file).read()
    match = re.search(r"(?ims)^\.subckt lawtune_core .*?^\.ends", new)
    cells, count = re.subn(r"(?ims)^\.subckt lawtune_core .*?^\.ends[^\n]*", lambda _: match.group(0), cells)
    if count != 1:
        raise SystemExit("pair_study: cells.spice has no lawtune_core")
    return cells, match.group(0)


def main(run_dir, out_dir, core_file=None):
    cells = open(os.path.join(run_dir, "cells.spice")).read()
    cells, core = core_text(cells, core_file)
    for coarse in (0, 1):
        folder = os.path.join(out_dir, f"range{coarse}")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "cells.spice"), "w") as handle:
            handle.write(cells)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        deck = DECK.format(coarse=coarse, header=os.path.abspath(os.path.join(run_dir, "header.spice")),
                           f_low=im3.TONES[0], f_high=im3.TONES[1], amplitude=im3.TONE_AMPLITUDE,
                           t_end=im3.T_TWO_TONE, hi=os.environ.get("STUDY_HI", "120e-6"), vcm_ratio=os.environ.get("STUDY_VCM", "2/3"), op_lines=op_lines(devices(core)))
        try:
            report(folder, coarse, bench_run.ngspice("pair_study", folder, "study", deck))
        except (ValueError, AttributeError, KeyError) as error:
            print(f"range {coarse}: no lock read: {error}")


def report(folder, coarse, log):
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log))
    isum = float(re.search(r"(?m)^isum_lock (\S+)", log).group(1))
    margins = {k: float(v) for k, v in values.items() if k.startswith("margin_")}
    tails = min(v for k, v in margins.items() if k.startswith("margin_xmt"))
    loads = min(v for k, v in margins.items() if not k.startswith("margin_xmt"))
    freq, vectors = measure.read_wrdata(os.path.join(folder, "ac.dat"), ["vbp"])
    fc, q, gain_db = measure.bandpass(freq, vectors["vbp"])
    freq, vectors = measure.read_wrdata(os.path.join(folder, "ac_up.dat"), ["vbp"])
    exponent = math.log(measure.bandpass(freq, vectors["vbp"]).fc / fc) / math.log(1.1)
    freq, vectors = measure.read_wrdata(os.path.join(folder, "noise.dat"), ["inoise_spectrum"])
    noise = measure.value_at(freq, vectors["inoise_spectrum"], fc)
    t, vectors = measure.read_wrdata(os.path.join(folder, "two_tone.dat"), ["vbp"])
    im3_dbc = measure.im3(t, vectors["vbp"], *im3.TONES, im3.T_TWO_TONE_START)[0]
    pairs = " ".join(f"{k[4:]} {float(v):.3f}/{float(values['gmid_' + k[4:]]):.1f}"
                     for k, v in values.items() if k.startswith("vov_"))
    print(f"range {coarse}: isum {isum * 1e6:.1f} uA, fc {fc / 1e6:.3f} MHz, q {q:.2f}, gain {gain_db:.2f} dB, "
          f"noise {noise * 1e9:.1f} nV, im3 {im3_dbc:.2f} dBc, idd {float(values['idd']) * 1e6:.0f} uA, "
          f"exponent {exponent:.2f}, tails {tails:.0f} mV, loads {loads:.0f} mV; vov/gmid {pairs}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
