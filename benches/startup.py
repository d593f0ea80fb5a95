"""Start-up bench: the whole IP from power-up, with the tone on and rst_n released at the datasheet's time,
read at the coarse vote's eight sampling instants against the vote's setting held and settled.

The comparator's clock and the tone come from the same sources in both runs, so an instant of the
start-up run and the held run's instant a whole number of tone periods earlier see the tone at the same
phase; the held run is read in its last period, nine decay times after its start."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_run  # noqa: E402
import cal  # noqa: E402
import lawtune_measure as measure  # noqa: E402

PERIOD = 1 / cal.F_TONE
# the coarse vote's eight sampling edges, and half a period beyond the last
VOTE_EDGES = cal.trial_edges(0)
T_END = (VOTE_EDGES[-1] + 0.5) * PERIOD

# the held vote's own block, with LP and vcm saved too (its reset clears the saves made before it)
HELD_TRAN = "tran 0.1n {t_vote} 0 1n\n"
if cal.VOTE_HELD.count(HELD_TRAN) != 1:
    raise SystemExit("startup: cal.VOTE_HELD has no single held transient to save LP and vcm in")
HELD = cal.VOTE_HELD.replace(HELD_TRAN, "save v(xip.lpp) v(xip.lpn) v(xip.vcm)\n" + HELD_TRAN)

CONTROL = """.control
set wr_singlescale
set wr_vecnames
{solver}
set xtrtol=7

* power-up, the reset released at t_release, up to half a period after the coarse vote's last sample
* the bias's output, the DAC's reference diode XMI: the self-biased multiplier started
save v(bpp) v(bpn) v(xip.lpp) v(xip.lpn) v(xip.vcm) v(xip.gclk) @m.xip.xdac.xmi.msky130_fd_pr__nfet_01v8[id]
tran 0.1n {t_end} 0 1n
let vbp = v(bpp) - v(bpn)
let bp_cm = (v(bpp) + v(bpn)) / 2
let lp_cm = (v(xip.lpp) + v(xip.lpn)) / 2
let vcm = v(xip.vcm)
let iref = @m.xip.xdac.xmi.msky130_fd_pr__nfet_01v8[id]
wrdata tran_start.dat vbp bp_cm lp_cm vcm v(xip.gclk) iref

* the vote's setting held and settled, with LP and vcm saved beside what the held vote saves
alterparam powered = 1
alterparam t_release = 1
alterparam force = 1
""" + HELD + """let bp_cm = (v(bpp) + v(bpn)) / 2
let lp_cm = (v(xip.lpp) + v(xip.lpn)) / 2
let vcm = v(xip.vcm)
wrdata tran_held.dat vbp bp_cm lp_cm vcm v(xip.gclk) iref
.endc
.end
"""

START_COLUMNS = ["vbp", "bp_cm", "lp_cm", "vcm", "v(xip.gclk)", "iref"]


def figures(folder, vddd):
    """The start-up figures from FOLDER/tran_start.dat and FOLDER/tran_held.dat, in print order.

    Instants: the comparator clock's eight rising edges (through vddd / 2) of the coarse vote in the
    start-up run. cm_mv: the worst, over the eight instants and over BP and LP, of the common mode's mean
    over the period ending at the instant less the held run's at the same phase; amp_pct: the worst over
    the eight instants of BP less the held run's BP at the same phase, in % of the held BP's amplitude;
    reference_pct: the DAC's reference current's mean over the period ending at the first instant
    against the held run's over its last period."""
    t, start = measure.read_wrdata(os.path.join(folder, "tran_start.dat"), START_COLUMNS)
    t_held, held = measure.read_wrdata(os.path.join(folder, "tran_held.dat"), START_COLUMNS)
    threshold = vddd / 2
    edges = measure.rising_edges(t, start["v(xip.gclk)"], threshold, (VOTE_EDGES[0] - 0.5) * PERIOD, T_END)
    if edges.size != cal.VOTES:
        raise SystemExit(f"startup: {edges.size} comparator clock edges in the coarse vote, expected {cal.VOTES}")
    held_edges = measure.rising_edges(t_held, held["v(xip.gclk)"], threshold, cal.T_VOTE - cal.VOTES * PERIOD,
                                      cal.T_VOTE)
    if held_edges.size != cal.VOTES:
        raise SystemExit(f"startup: {held_edges.size} comparator clock edges in the held vote's last "
                         f"{cal.VOTES} periods, expected {cal.VOTES}")

    def errors(name, mean):
        return measure.matched_errors(t, start[name], t_held, held[name], edges, PERIOD, cal.T_VOTE, mean)

    bp_cm = errors("bp_cm", True)
    lp_cm = errors("lp_cm", True)
    bp = errors("vbp", False)
    settled = measure.cycle_amplitude(t_held, held["vbp"], PERIOD, cal.T_VOTE)
    if not settled > 0:
        raise SystemExit("startup: no tone at the vote's setting held")
    cm_node, cm = measure.worst({("bp", k): abs(v) for k, v in enumerate(bp_cm, start=1)}
                                | {("lp", k): abs(v) for k, v in enumerate(lp_cm, start=1)}, "max")
    bp_edge, bp_worst = measure.worst({k: abs(v) for k, v in enumerate(bp, start=1)}, "max")

    reference = measure.cycle_mean(t, start["iref"], PERIOD, edges[0])
    settled_reference = measure.cycle_mean(t_held, held["iref"], PERIOD, cal.T_VOTE)
    if not settled_reference > 0:
        raise SystemExit("startup: no reference current at the vote's setting held")
    # the clock's edges against the held run's at the same phase (the comparison itself is at the
    # start-up run's edges in both runs)
    shift = [measure.same_phase(edge, PERIOD, cal.T_VOTE) - held_edges[-1] for edge in edges]

    result = {
        "sample_us": 1e6 * edges[0],
        "last_sample_us": 1e6 * edges[-1],
        "edge_shift_ns": 1e9 * max(shift, key=abs),
        "bp_cm_mv": 1e3 * max(bp_cm, key=abs),
        "lp_cm_mv": 1e3 * max(lp_cm, key=abs),
        "cm_mv": 1e3 * cm,
        "cm_worst_lp": int(cm_node[0] == "lp"),
        "cm_worst_edge": cm_node[1],
        "held_bp_cm_vcm_mv": 1e3 * measure.cycle_mean(t_held, held["bp_cm"] - held["vcm"], PERIOD, cal.T_VOTE),
        "held_lp_cm_vcm_mv": 1e3 * measure.cycle_mean(t_held, held["lp_cm"] - held["vcm"], PERIOD, cal.T_VOTE),
    }
    for k, value in enumerate(bp, start=1):
        result[f"bp_error_mv_{k}"] = 1e3 * value
    result.update({
        "settled_amplitude_mv": 1e3 * settled,
        "amp_pct": 100 * bp_worst / settled,
        "amp_worst_edge": bp_edge,
        "reference_ua": 1e6 * reference,
        "settled_reference_ua": 1e6 * settled_reference,
        "reference_pct": 100 * abs(reference / settled_reference - 1),
    })
    return result


def main():
    folder = cal.environment("SIGNOFF_DIR")
    vddd = float(cal.environment("SIGNOFF_VDDD"))
    deck = cal.deck_text(cal.HEAD + CONTROL, "start-up", t_end=T_END, t_vote=cal.T_VOTE, coarse_code=cal.COARSE_CODE)
    bench_run.ngspice("startup", folder, "startup", deck)
    for name, value in figures(folder, vddd).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
