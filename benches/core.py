"""Core bench: Q of the core at the setting that the calibration's rule picks from .ac centre frequencies
(the coarse vote, the six code bits, then the half cell's rounding to the nearer code), each setting's .ac
run as the search reaches it; the DAC, comparator and bias as the other benches load the core."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_run  # noqa: E402
import lawtune_measure as measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGET = 20e6
COARSE_CODE = 20  # the code held for the coarse vote (rtl/lawtune_sar.sv)

# one setting's response with the half cell on and calibration mode off, as sweep.sp takes it
DECK = """* lawtune core bench: coarse {coarse}, code {code}
.include {header}
.include {netlist}
.param code={code}
.param slice={coarse}
.include {root}/benches/analog_fixture.inc

* differential input through 500 ohm a side at 1.2 V
vac dp 0 dc 0 ac 1
vcm icm 0 1.2
esp sp icm dp 0 0.5
esn sn icm dp 0 -0.5
rsp sp inp 500
rsn sn inn 500

.control
set wr_singlescale
set wr_vecnames
ac dec 400 5e6 60e6
let vbp = v(bpp) - v(bpn)
wrdata {name}.dat vbp
.endc
.end
"""


def main():
    folder = bench_run.environment("core", "SIGNOFF_DIR")
    header = bench_run.environment("core", "SIGNOFF_HEADER")
    netlist = bench_run.environment("core", "SIGNOFF_NETLIST")
    fits = {}

    def fit(coarse, code):
        if (coarse, code) not in fits:
            name = f"setting{100 * coarse + code}"
            bench_run.ngspice("core", folder, name, DECK.format(header=header, netlist=netlist, root=ROOT,
                                                                coarse=coarse, code=code, name=name))
            freq, vectors = measure.read_wrdata(os.path.join(folder, f"{name}.dat"), ["vbp"])
            fits[coarse, code] = measure.bandpass(freq, vectors["vbp"])
        return fits[coarse, code]

    coarse, code = measure.sar_setting(lambda c, k: fit(c, k).fc, TARGET, COARSE_CODE)
    found = fits[coarse, code]
    print(f"coarse = {coarse}")
    print(f"code = {code}")
    print(f"fc_mhz = {found.fc / 1e6:.4f}")
    print(f"q = {found.q:.3f}")
    print(f"gain_db = {found.gain_db:.3f}")
    print(f"settings_run = {len(fits)}")


if __name__ == "__main__":
    main()
