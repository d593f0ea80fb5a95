"""fc, Q and gain at every code from sweep.sp's records, and the largest fc step."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lawtune_measure as measure

CODES = range(64)


def main(folder):
    fc = []
    for code in CODES:
        freq, vectors = measure.read_wrdata(os.path.join(folder, f"sweep_code{code}"), ["vbp"])
        f0, q, gain_db = measure.bandpass(freq, vectors["vbp"])
        fc.append(f0)
        print(f"fc_mhz_code{code} = {f0 / 1e6:.4f}")
        print(f"q_code{code} = {q:.3f}")
        print(f"gain_db_code{code} = {gain_db:.3f}")
    steps = {code: 100 * (fc[code] / fc[code - 1] - 1) for code in CODES if code > 0}
    code, step = measure.worst(steps, "max")
    print(f"fc_step_max_pct = {step:.3f}")
    print(f"fc_step_max_at_code = {code}")
    print(f"fc_range_mhz_low = {fc[0] / 1e6:.4f}")
    print(f"fc_range_mhz_high = {fc[-1] / 1e6:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
