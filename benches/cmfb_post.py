"""Phase margin of the BP and LP common-mode loops, from cmfb.sp's records and its ngspice log.

Every case is read before anything fails: each one whose operating point is a DC solution (by Newton's method,
or by gmin or source stepping, whose count is printed as op_stepped) and whose margin reads is printed; then
the post exits non-zero naming every refused case (an operating point that only ngspice's transient fallback
found, as the design review's E8 has it; a record that does not read; a CM impedance negative at DC).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lawtune_measure as measure  # noqa: E402

LOOPS = ("bp", "lp")
CODES = (0, 63)  # code 0 with coarse 0, code 63 with coarse 1
CASES = tuple((loop, code) for code in CODES for loop in LOOPS)  # cmfb.sp's analyses, in the order run


def main(folder):
    try:
        log = measure.run_log(folder)
        refusals = measure.op_refusals(log, len(CASES), measure.TRANSIENT_OP)
        stepped = measure.op_stepped(log, len(CASES))
    except ValueError as error:
        raise SystemExit(f"cmfb: {error}")

    def read(name):
        freq, vectors = measure.read_wrdata(os.path.join(folder, f"cm_{name.replace(' ', '_')}"), ["zcm"])
        return measure.phase_margin(freq, vectors["zcm"])

    names = [f"{loop} code{code}" for loop, code in CASES]
    measure.report_cases("cmfb", "cases", names, refusals, read, lambda name: f"pm_{name.replace(' ', '_')}_deg",
                         "pm_deg", stepped)


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
