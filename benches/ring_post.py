"""Q of the free ring-down at each setting, from ring.sp's records."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lawtune_measure as measure

SETTINGS = ((0, 0), (0, 63), (1, 0), (1, 32), (1, 63))  # (coarse, code)
T_START = 60e-9
T_END = 800e-9  # about five decay times at Q = 10: far above the solver's floor


def main(folder):
    for coarse, code in SETTINGS:
        t, vectors = measure.read_wrdata(os.path.join(folder, f"ring_setting{100 * coarse + code}"), ["vbp"])
        keep = t <= T_END
        q = measure.ring_q(t[keep], vectors["vbp"][keep], T_START)
        print(f"q_ring_coarse{coarse}_code{code} = {q:.4g}")
        print(f"q_ring = {q:.4g}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
