"""Comparator's share of the lock offset: BP's phase at the tone with the comparator clocked and enabled,
against the comparator idle, at a held setting in calibration mode.

usage: python3 benches/comp_share.py RUN_DIR OUT_DIR
RUN_DIR is a sign-off run folder (run.sp, cells.spice), for example of
  signoff sim signoff/lawtune.toml optable --corner tt --schematic --samples 0 --at slice=1 --at code=20
whose corner and held setting (code, slice) the deck keeps; its cells.spice gets ip/lawtune_comp.spice."""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_run  # noqa: E402
import lawtune_measure as measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMP = os.path.join(ROOT, "ip", "lawtune_comp.spice")
F_TONE = 20e6
T_STOP = 2.0e-6       # ten decay times at Q 10.5, then the last ten cycles
CYCLES = 10
LOGIC_THRESHOLD = 0.85

# the deck's net for every port name the blocks may have; an unknown port stops the bench. The DAC's
# start-up boost acts only while the logic is in reset, so it is off (boost_n high) here.
NETS = {"vss": "0", "boost_n": "vdd"}
KNOWN_PORTS = {"ibias", "ibdac", "vcm", "vdd", "vss", "code0", "code1", "code2", "code3", "code4", "code5", "half",
               "boost_n", "itail_in", "itail1", "itail2", "inp", "inn", "bpp", "bpn", "lpp", "lpn", "calh", "calhb",
               "slice", "clk", "en", "dec", "decb"}

DECK = """* comparator share of the lock offset
{header}
.include cells.spice
.include {std_cells}
.param running=1

* supplies; the comparator on its own source for its power
vdd vdd 0 {{vdd}}
vddc vdd_comp 0 {{vdd}}
vddd vddd 0 {{vddd}}
ibias vdd ibias 10u

* held setting in calibration mode, through driver resistance
vb0 b0 0 {{vddd*(floor(code/1)-2*floor(code/2))}}
vb1 b1 0 {{vddd*(floor(code/2)-2*floor(code/4))}}
vb2 b2 0 {{vddd*(floor(code/4)-2*floor(code/8))}}
vb3 b3 0 {{vddd*(floor(code/8)-2*floor(code/16))}}
vb4 b4 0 {{vddd*(floor(code/16)-2*floor(code/32))}}
vb5 b5 0 {{vddd*(floor(code/32)-2*floor(code/64))}}
rb0 b0 code0 100
rb1 b1 code1 100
rb2 b2 code2 100
rb3 b3 code3 100
rb4 b4 code4 100
rb5 b5 code5 100
vhalf hs 0 0
rhalf hs half 100
vcalh chs 0 {{vddd}}
rcalh chs calh 100
vcalhb cbs 0 0
rcalhb cbs calhb 100
vslice ks 0 {{vddd*slice}}
rslice ks slice 100

* 200 mVpp tone through 500 ohm a side at 1.2 V
vtone d1 0 dc 0 ac 1 sin(0 0.1 {f_tone})
vcm icm 0 1.2
esp sp icm d1 0 0.5
esn sn icm d1 0 -0.5
rsp sp inp 500
rsn sn inn 500

* clock rising at the tone's rising zero crossing, and en, each through a kit buffer
vclk ck 0 pulse(0 {{vddd*running}} 49.9n 0.2n 0.2n 24.8n 50n)
rclk ck ck_in 50
xclkbuf ck_in 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4
ven en_source 0 {{vddd*running}}
xenbuf en_source 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
cwclk clk 0 15f

* the blocks
{instances}

* next stages
cnp bpp 0 0.5p
cnn bpn 0 0.5p
xload_dec dec 0 0 vddd vddd dec_buffered sky130_fd_sc_hd__buf_1
xload_decb decb 0 0 vddd vddd decb_buffered sky130_fd_sc_hd__buf_1

.control
set wr_singlescale
set wr_vecnames

* idle: Q and fc of the held setting, then the tone
alterparam running=0
reset
ac dec 400 12e6 32e6
let vbp = v(bpp) - v(bpn)
wrdata ac_idle.dat vbp
save v(bpp) v(bpn) v(d1) v(clk) v(en) i(vddc)
tran 0.05n {t_stop} 0 0.05n
let vbp = v(bpp) - v(bpn)
let icomp = i(vddc)
wrdata tran_idle.dat vbp v(d1) v(clk) v(en) icomp

* running: clocked at the tone with en high
alterparam running=1
reset
save v(bpp) v(bpn) v(d1) v(clk) v(en) i(vddc)
tran 0.05n {t_stop} 0 0.05n
let vbp = v(bpp) - v(bpn)
let icomp = i(vddc)
wrdata tran_running.dat vbp v(d1) v(clk) v(en) icomp
.endc
.end
"""


def subckt_ports(text, name):
    """Port names of subcircuit NAME in a netlist text."""
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+([^\n]*(?:\n\+[^\n]*)*)", text)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    ports = match.group(1).replace("\n+", " ").split()
    ports = [port for port in ports if "=" not in port]
    unknown = [port for port in ports if port not in KNOWN_PORTS]
    if unknown:
        raise ValueError(f"{name}: unknown ports {' '.join(unknown)}")
    return ports


def instance(text, name, nets=None):
    nets = {**NETS, **(nets or {})}
    return f"x{name.split('_')[-1]} " + " ".join(nets.get(port, port) for port in subckt_ports(text, name)) + f" {name}"


def replace_comp(cells, comp):
    """cells.spice with its lawtune_comp subcircuit replaced by COMP's."""
    pattern = r"(?ims)^\.subckt\s+lawtune_comp\b.*?^\.ends\b[^\n]*\n?"
    new_block = re.search(pattern, comp)
    if not new_block:
        raise ValueError("no lawtune_comp subcircuit in the comparator netlist")
    new, count = re.subn(pattern, lambda _: new_block.group(0), cells)
    if count != 1:
        raise ValueError(f"cells.spice: {count} lawtune_comp subcircuits, expected 1")
    return new


def header_of(run_sp):
    """The run deck's lines before its first .include cells.spice: models, corner, supplies, held setting."""
    head, found, _ = run_sp.partition(".include cells.spice")
    if not found:
        raise ValueError("run.sp: no .include cells.spice")
    for name in ("vdd", "vddd", "code", "slice"):
        if not re.search(rf"(?im)^\.param\s+{name}\s*=", head):
            raise ValueError(f"run.sp: no .param {name} before cells.spice")
    return head.rstrip() + "\n"


def share_pct(phase_running, phase_idle, q):
    """Comparator's share of the lock offset in % of fc: near fc, BP's phase at the tone is 2 Q (fc - f) / fc,
    so an extra lag of d rad with the comparator running makes the search read fc low and moves the lock up
    by d / (2 Q)."""
    for name, value in (("phase_running", phase_running), ("phase_idle", phase_idle), ("q", q)):
        if not math.isfinite(value):
            raise ValueError(f"{name}: not finite")
    if q <= 0:
        raise ValueError("q: not positive")
    return 100 * math.remainder(phase_idle - phase_running, 2 * math.pi) / (2 * q)


def average_current(t, current, t_start, t_end):
    """Mean of a current over [t_start, t_end], trapezoid rule."""
    keep = (t >= t_start) & (t <= t_end)
    if keep.sum() < 2:
        raise ValueError("fewer than two points in the window")
    tt, ii = t[keep], current[keep]
    return float(((ii[1:] + ii[:-1]) * (tt[1:] - tt[:-1])).sum() / 2 / (tt[-1] - tt[0]))


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    run_dir, out_dir = (os.path.abspath(path) for path in sys.argv[1:])
    std_cells = bench_run.kit_cells("comp_share")
    with open(COMP) as handle:
        comp = handle.read()
    try:
        run_sp = bench_run.design_folder("comp_share", run_dir, out_dir, lambda cells: replace_comp(cells, comp))
        with open(os.path.join(out_dir, "cells.spice")) as handle:
            cells = handle.read()
        instances = "\n".join([
            instance(cells, "lawtune_bias"),
            instance(cells, "lawtune_dac"),
            instance(cells, "lawtune_core"),
            instance(cells, "lawtune_comp", {"vdd": "vdd_comp", "inp": "bpp", "inn": "bpn"}),
        ])
        deck = DECK.format(header=header_of(run_sp), std_cells=std_cells, f_tone=F_TONE, t_stop=T_STOP,
                           instances=instances)
    except ValueError as error:
        raise SystemExit(f"comp_share: {error}")
    bench_run.ngspice("comp_share", out_dir, "comp_share", deck)

    freq, vectors = measure.read_wrdata(os.path.join(out_dir, "ac_idle.dat"), ["vbp"])
    fc, q, _ = measure.bandpass(freq, vectors["vbp"])
    t_start = T_STOP - CYCLES / F_TONE
    results = {}
    for state in ("idle", "running"):
        t, vectors = measure.read_wrdata(os.path.join(out_dir, f"tran_{state}.dat"),
                                         ["vbp", "v(d1)", "v(clk)", "v(en)", "icomp"])
        clock_high = max(vectors["v(clk)"][t >= t_start]) > LOGIC_THRESHOLD
        en_high = min(vectors["v(en)"][t >= t_start]) > LOGIC_THRESHOLD
        if (clock_high, en_high) != ((True, True) if state == "running" else (False, False)):
            raise SystemExit(f"comp_share: {state} run has clock high {clock_high}, en high {en_high}")
        results[state] = (measure.tone_phase(t, vectors["vbp"], vectors["v(d1)"], F_TONE, t_start),
                          -average_current(t, vectors["icomp"], t_start, T_STOP))
    vdd = float(re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_of(run_sp)).group(1))

    print(f"fc_idle_mhz = {fc / 1e6:.4f}")
    print(f"q_idle = {q:.3f}")
    print(f"phase_idle_deg = {math.degrees(results['idle'][0]):.3f}")
    print(f"phase_running_deg = {math.degrees(results['running'][0]):.3f}")
    print(f"comp_share_pct = {share_pct(results['running'][0], results['idle'][0], q):.4f}")
    print(f"comp_power_running_uw = {1e6 * vdd * results['running'][1]:.3f}")
    print(f"comp_power_idle_uw = {1e6 * vdd * results['idle'][1]:.4f}")


if __name__ == "__main__":
    main()
