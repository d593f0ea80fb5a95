"""Q of the free ring-down at each setting, from ring.sp's records and its ngspice log.

Every setting is read before anything fails: each one whose operating point is a DC solution (by Newton's
method, or by gmin or source stepping, whose count is printed as op_stepped) and whose Q reads is printed;
then the post exits non-zero naming every refused setting (an operating point that only ngspice's transient
fallback found, as the design review's E8 has it; a record that does not read).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lawtune_measure as measure  # noqa: E402

SETTINGS = ((0, 0), (0, 63), (1, 0), (1, 32), (1, 63))  # (coarse, code): ring.sp's analyses, in the order run
T_START = 60e-9
T_END = 800e-9  # about five decay times at Q = 10: far above the solver's floor


def main(folder):
    try:
        log = measure.run_log(folder)
        refusals = measure.op_refusals(log, len(SETTINGS), measure.TRANSIENT_OP)
        stepped = measure.op_stepped(log, len(SETTINGS))
    except ValueError as error:
        raise SystemExit(f"ring: {error}")

    cases = {f"coarse{coarse}_code{code}": (coarse, code) for coarse, code in SETTINGS}

    def read(name):
        coarse, code = cases[name]
        t, vectors = measure.read_wrdata(os.path.join(folder, f"ring_setting{100 * coarse + code}"), ["vbp"])
        keep = t <= T_END
        return measure.ring_q(t[keep], vectors["vbp"][keep], T_START)

    names = list(cases)
    measure.report_cases("ring", "settings", names, refusals, read, lambda name: f"q_ring_{name}", "q_ring", stepped)


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
