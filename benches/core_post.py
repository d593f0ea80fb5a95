"""Q of the core at the setting whose .ac centre frequency is nearest 20 MHz, from sweep.sp's records."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lawtune_measure as measure

TARGET = 20e6
COARSE_CODE = 20  # the code held for the coarse vote (rtl/lawtune_sar.sv)


def main(folder):
    response = {}
    for coarse in (0, 1):
        for code in range(64):
            freq, vectors = measure.read_wrdata(os.path.join(folder, f"sweep_setting{100 * coarse + code}"), ["vbp"])
            response[coarse, code] = measure.bandpass(freq, vectors["vbp"])
    coarse, code = measure.found_setting({key: value.fc for key, value in response.items()}, TARGET, COARSE_CODE)
    found = response[coarse, code]
    print(f"coarse = {coarse}")
    print(f"code = {code}")
    print(f"fc_mhz = {found.fc / 1e6:.4f}")
    print(f"q = {found.q:.3f}")
    print(f"gain_db = {found.gain_db:.3f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
