"""Start-up bench: the whole IP from power-up, with the tone on and rst_n released at the datasheet's time,
read at the coarse vote's first sample against the vote's setting held and settled."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_run  # noqa: E402
import cal  # noqa: E402
import lawtune_measure as measure  # noqa: E402

# the vote's first sampling edge, and a little beyond it
FIRST_EDGE = cal.trial_edges(0)[0]
T_END = FIRST_EDGE / cal.F_TONE + 10e-9

CONTROL = """.control
set wr_singlescale
set wr_vecnames
option klu
set xtrtol=7

* power-up, the reset released at t_release, up to the coarse vote's first sample
* the bias's output, the DAC's reference diode XMI: the self-biased multiplier started
save v(bpp) v(bpn) v(xip.lpp) v(xip.lpn) v(xip.vcm) v(xip.gclk) @m.xip.xdac.xmi.msky130_fd_pr__nfet_01v8[id]
tran 0.1n {t_end} 0 1n
let vbp = v(bpp) - v(bpn)
let bp_cm = (v(bpp) + v(bpn)) / 2 - v(xip.vcm)
let lp_cm = (v(xip.lpp) + v(xip.lpn)) / 2 - v(xip.vcm)
let iref = @m.xip.xdac.xmi.msky130_fd_pr__nfet_01v8[id]
wrdata tran_start.dat vbp bp_cm lp_cm v(xip.gclk) iref

* the vote's setting held and settled
alterparam powered = 1
alterparam t_release = 1
alterparam force = 1
""" + cal.VOTE_HELD + """.endc
.end
"""


def main():
    folder = cal.environment("SIGNOFF_DIR")
    vddd = float(cal.environment("SIGNOFF_VDDD"))
    deck = cal.deck_text(cal.HEAD + CONTROL, "start-up", t_end=T_END, t_vote=cal.T_VOTE, coarse_code=cal.COARSE_CODE)
    bench_run.ngspice("startup", folder, "startup", deck)

    period = 1 / cal.F_TONE
    t, vectors = measure.read_wrdata(os.path.join(folder, "tran_start.dat"),
                                     ["vbp", "bp_cm", "lp_cm", "v(xip.gclk)", "iref"])
    edges = measure.rising_edges(t, vectors["v(xip.gclk)"], vddd / 2, T_END - period, T_END)
    if edges.size != 1:
        raise SystemExit(f"startup: {edges.size} comparator clock edges at the vote's first sample, expected 1")
    sample = float(edges[0])
    bp_cm = measure.cycle_mean(t, vectors["bp_cm"], period, sample)
    lp_cm = measure.cycle_mean(t, vectors["lp_cm"], period, sample)
    amplitude = measure.cycle_amplitude(t, vectors["vbp"], period, sample)
    reference = measure.cycle_mean(t, vectors["iref"], period, sample)

    t, vectors = measure.read_wrdata(os.path.join(folder, "tran_vote.dat"), ["vbp", "iref"])
    settled = measure.cycle_amplitude(t, vectors["vbp"], period, cal.T_VOTE)
    if settled <= 0:
        raise SystemExit("startup: no tone at the vote's setting held")
    settled_reference = measure.cycle_mean(t, vectors["iref"], period, cal.T_VOTE)
    if not settled_reference > 0:
        raise SystemExit("startup: no reference current at the vote's setting held")

    print(f"sample_us = {sample * 1e6:.4f}")
    print(f"bp_cm_mv = {1e3 * bp_cm:.2f}")
    print(f"lp_cm_mv = {1e3 * lp_cm:.2f}")
    print(f"cm_mv = {1e3 * measure.worst({'bp': abs(bp_cm), 'lp': abs(lp_cm)}, 'max')[1]:.2f}")
    print(f"amplitude_mv = {1e3 * amplitude:.3f}")
    print(f"settled_amplitude_mv = {1e3 * settled:.3f}")
    print(f"amp_pct = {100 * abs(amplitude / settled - 1):.3f}")
    print(f"reference_ua = {1e6 * reference:.4f}")
    print(f"settled_reference_ua = {1e6 * settled_reference:.4f}")
    print(f"reference_pct = {100 * abs(reference / settled_reference - 1):.3f}")


if __name__ == "__main__":
    main()
