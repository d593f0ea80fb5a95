"""Design run for design review L7: the CM loops' return ratio, against the cmfb bench's two-pole fit.

usage: python3 benches/cmfb_break.py RUN_DIR OUT_DIR

RUN_DIR is a run folder of the cmfb bench on the schematic, as
`signoff sim signoff/lawtune.toml cmfb --schematic --corner C --samples 0`
leaves it (build/signoff/lawtune.sim.cmfb/spec/cmfb/C). This script copies its
deck to OUT_DIR, breaks each CM loop at the gates of its CMFB sense pairs and
runs ngspice there: the sense gates of a node go to a node of their own, fed
the output's DC through 1 GH and an ac test voltage through 1 F, the same on
both sides. On BP both CMFBs that act on the node (Gm2's and GmIn's) are broken
at once, so the return ratio is the node's whole CM loop. The break takes the
sense gates' capacitance (four devices of 2 to 4 um2 a side) off nodes that
carry about 9 pF a side; that is left out.

It prints, for LP and BP at the lowest (coarse 0, code 0) and highest
(coarse 1, code 63) settings, the phase margin from the return ratio, the
bench's two-pole fit and their difference. Outside CI: notes/review.md, L7.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_run  # noqa: E402
import lawtune_measure as measure  # noqa: E402

# instance -> (the output node its gate senses, the break node it moves to), by loop
SENSE = {
    "lp": {"XMA1P": ("lpp", "tlpp"), "XMB1N": ("lpn", "tlpn")},
    "bp": {"XMA2P": ("bpp", "tbpp"), "XMB2N": ("bpn", "tbpn"),
           "XMAIP": ("bpp", "tbpp"), "XMBIN": ("bpn", "tbpn")},
}
CODES = (0, 63)

LOOPS = ("lp", "bp")

# per loop n: the break (DC through 1 GH, the ac test through 1 F) and its sweep
BREAK = "* L7 loop break (cmfb_break.py)\n" + "".join(f"""l7{n}p {n}p t{n}p 1G
l7{n}n {n}n t{n}n 1G
c7{n}p t{n}p t{n}t 1
c7{n}n t{n}n t{n}t 1
v7{n} t{n}t 0 dc 0 ac {{test_{n}}}
""" for n in LOOPS)

OTHER = {"lp": "bp", "bp": "lp"}
SWEEPS = "".join(f"""  alterparam test_{OTHER[n]} = 0
  alterparam test_{n} = 1
  reset
  ac dec 40 1e4 2e9
  let t = -(v({n}p) + v({n}n)) / (v(xcore.t{n}p) + v(xcore.t{n}n))
  wrdata t_{n}_code$c t
""" for n in LOOPS)

CONTROL = "".join(f".param test_{n}=0\n" for n in LOOPS) + """.control
set wr_singlescale
set wr_vecnames
alterparam inject_bp = 0
alterparam inject_lp = 0
foreach c 0 63
  alterparam code = $c
  let s = $c / 63
  set slice_now = "$&s"
  alterparam slice = $slice_now
""" + SWEEPS + """end
.endc
"""


def break_cells(text):
    """cells.spice with the core's CMFB sense gates moved to the break nodes."""
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if line.lower().startswith(".subckt lawtune_core ")), None)
    if start is None:
        raise ValueError("cells.spice: no .subckt lawtune_core")
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError("cells.spice: lawtune_core has no .ends")
    wanted = {name: nodes for loop in SENSE.values() for name, nodes in loop.items()}
    for k in range(start, end):
        fields = lines[k].split()
        if fields and fields[0] in wanted:
            sensed, moved = wanted.pop(fields[0])
            if fields[2] != sensed:
                raise ValueError(f"{fields[0]}: gate on {fields[2]}, expected {sensed}")
            fields[2] = moved
            lines[k] = " ".join(fields)
    if wanted:
        raise ValueError(f"cells.spice: no instance {', '.join(sorted(wanted))} in lawtune_core")
    lines[end:end] = BREAK.splitlines()
    return "\n".join(lines) + "\n"


def main(run_dir, out_dir):
    deck = bench_run.design_folder("cmfb_break", run_dir, out_dir, edit_cells=break_cells)
    bench_run.ngspice("cmfb_break", out_dir, "break", bench_run.replace_control(deck, CONTROL))
    for loop in LOOPS:
        for code in CODES:
            freq, vectors = measure.read_wrdata(os.path.join(out_dir, f"t_{loop}_code{code}"), ["t"])
            pm_loop = measure.loop_phase_margin(freq, vectors["t"])
            freq, vectors = measure.read_wrdata(os.path.join(run_dir, f"cm_{loop}_code{code}"), ["zcm"])
            pm_fit = measure.phase_margin(freq, vectors["zcm"])
            print(f"{loop} code{code}: pm_loop_deg = {pm_loop:.2f}, pm_fit_deg = {pm_fit:.2f}, "
                  f"difference_deg = {pm_loop - pm_fit:+.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
