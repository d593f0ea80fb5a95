"""Phase margin of the BP and LP common-mode loops, from cmfb.sp's records and its ngspice log.

Every case is read before anything fails: each one whose operating point is a DC solution found by Newton's
method alone and whose margin reads is printed; then the post exits non-zero naming every refused case (an
operating point by gmin stepping, source stepping or ngspice's transient operating point, a record that does
not read, a CM impedance negative at DC).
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
        refusals = measure.op_refusals(measure.run_log(folder), len(CASES))
    except ValueError as error:
        raise SystemExit(f"cmfb: {error}")

    def read(name):
        freq, vectors = measure.read_wrdata(os.path.join(folder, f"cm_{name.replace(' ', '_')}"), ["zcm"])
        return measure.phase_margin(freq, vectors["zcm"])

    names = [f"{loop} code{code}" for loop, code in CASES]
    readings, refused = measure.read_cases(names, refusals, read)
    for name, pm in readings.items():
        print(f"pm_{name.replace(' ', '_')}_deg = {pm:.4g}")
        print(f"pm_deg = {pm:.4g}")
    if refused:
        raise SystemExit(f"cmfb: {len(refused)} of {len(names)} cases refused:\n  " + "\n  ".join(refused))


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
