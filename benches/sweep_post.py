"""fc, Q and gain at every coarse setting and code from sweep.sp's records, the largest fc step
and the overlap of the two ranges around the coarse vote."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lawtune_measure as measure

CODES = range(64)
COARSE = (0, 1)
COARSE_CODE = 20  # the code held for the coarse vote (rtl/lawtune_sar.sv)
TOP_CODE = 56     # the highest code a search should need


def main(folder):
    fc = {}
    for coarse in COARSE:
        for code in CODES:
            freq, vectors = measure.read_wrdata(os.path.join(folder, f"sweep_setting{100 * coarse + code}"), ["vbp"])
            f0, q, gain_db = measure.bandpass(freq, vectors["vbp"])
            fc[coarse, code] = f0
            print(f"fc_mhz_coarse{coarse}_code{code} = {f0 / 1e6:.4f}")
            print(f"q_coarse{coarse}_code{code} = {q:.3f}")
            print(f"gain_db_coarse{coarse}_code{code} = {gain_db:.3f}")
    steps = {f"coarse{coarse}_code{code}": 100 * (fc[coarse, code] / fc[coarse, code - 1] - 1)
             for coarse in COARSE for code in CODES if code > 0}
    where, step = measure.worst(steps, "max")
    print(f"fc_step_max_pct = {step:.3f}")
    print(f"fc_step_max_at = {where}")
    for coarse in COARSE:
        print(f"fc_range_mhz_low_coarse{coarse} = {fc[coarse, 0] / 1e6:.4f}")
        print(f"fc_range_mhz_high_coarse{coarse} = {fc[coarse, 63] / 1e6:.4f}")
    # whichever range the vote at (1, COARSE_CODE) picks must hold 20 MHz below TOP_CODE
    overlap = 100 * (fc[0, TOP_CODE] / fc[1, COARSE_CODE] - 1)
    print(f"overlap_pct = {overlap:.3f}")
    print(f"coarse_vote_fc_mhz = {fc[1, COARSE_CODE] / 1e6:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
