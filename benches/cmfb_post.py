"""Phase margin of the BP and LP common-mode loops, from cmfb.sp's records."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lawtune_measure as measure

LOOPS = ("bp", "lp")
CODES = (0, 63)  # code 0 with coarse 0, code 63 with coarse 1


def main(folder):
    for loop in LOOPS:
        for code in CODES:
            freq, vectors = measure.read_wrdata(os.path.join(folder, f"cm_{loop}_code{code}"), ["zcm"])
            pm = measure.phase_margin(freq, vectors["zcm"])
            print(f"pm_{loop}_code{code}_deg = {pm:.4g}")
            print(f"pm_deg = {pm:.4g}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
