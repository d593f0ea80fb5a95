"""The datasheet's curves, drawn from the run folders of one sign-off run.

usage: python3 doc/plots.py [BUILD_SIGNOFF] [-o doc] [--sweep SWEEP] [--table]
BUILD_SIGNOFF is the sign-off's build folder (build/signoff) holding lawtune/ and lawtune_core/; SWEEP is
the sweep bench's folder of `signoff sim signoff/lawtune.toml sweep` at the five corners (the tuning curves).
"""
import argparse
import csv
import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lawtune_measure as measure  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
SIZE = (6.0, 3.4)
DPI = 100


def folder(build, config, bench, corner):
    path = os.path.join(build, config, "spec", bench, corner)
    if not os.path.isdir(path):
        raise SystemExit(f"plots: no run folder {path}")
    return path


def save(figure, out, name):
    figure.tight_layout()
    path = os.path.join(out, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: {path}")


def finish(figure, axis, out, name, xlabel, ylabel, **legend):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, color="0.85")
    axis.legend(fontsize=8, **legend)
    save(figure, out, name)


def response(build, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        freq, vectors = measure.read_wrdata(os.path.join(folder(build, "lawtune", "cal", corner), "ac_cal.dat"), ["vbp"])
        keep = (freq >= 15e6) & (freq <= 27e6)
        axis.plot(freq[keep] / 1e6, 20 * np.log10(abs(vectors["vbp"][keep])), label=corner)
    axis.axvspan(19.4, 20.6, color="0.9", label="20 MHz +-3 %")
    axis.set_ylim(-25, 5)
    finish(figure, axis, out, "response.png", "frequency (MHz)", "BP / input (dB)", ncol=2)


def tuning(sweep, out):
    """fc at every setting from the sweep bench's run folders (signoff sim ... sweep, one folder a corner)."""
    figure, axis = plt.subplots(figsize=SIZE)
    for number, corner in enumerate(CORNERS):
        run = os.path.join(sweep, "spec", "sweep", corner)
        if not os.path.isdir(run):
            raise SystemExit(f"plots: no sweep run folder {run}")
        for coarse, style in ((0, "-"), (1, "--")):
            fc = []
            for code in range(64):
                freq, vectors = measure.read_wrdata(os.path.join(run, f"sweep_setting{100 * coarse + code}"), ["vbp"])
                try:
                    fc.append(measure.bandpass(freq, vectors["vbp"]).fc / 1e6)
                except ValueError as error:
                    # drawn as a gap: the top codes at ff_hot, where the core has lost its common mode
                    print(f"plots: no centre frequency at {corner}, coarse {coarse}, code {code}: {error}")
                    fc.append(float("nan"))
            axis.plot(range(64), fc, style, color=f"C{number}", label=f"{corner}" if coarse == 0 else None)
    axis.axhspan(19.4, 20.6, color="0.9")
    finish(figure, axis, out, "tuning.png", "current code (solid: coarse 0, dashed: coarse 1)",
           "centre frequency (MHz)", ncol=2)


def noise(build, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        freq, vectors = measure.read_wrdata(os.path.join(folder(build, "lawtune", "cal", corner), "noise_cal.dat"),
                                            ["inoise_spectrum"])
        axis.plot(freq / 1e6, vectors["inoise_spectrum"] * 1e9, label=corner)
    axis.axhline(160, color="k", linestyle=":", label="limit at fc")
    finish(figure, axis, out, "noise.png", "frequency (MHz)", "input noise (nV/rtHz)", ncol=2)


def calibration(build, out):
    run = folder(build, "lawtune", "cal", "tt")
    bits = [f"v(xip.code{k})" for k in range(6)]
    t, vectors = measure.read_wrdata(os.path.join(run, "tran_cal.dat"), ["vbp", "v(done)", "v(xip.slice)", *bits])
    threshold = 0.9
    code = sum((vectors[bit] > threshold) * (1 << k) for k, bit in enumerate(bits))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    top.plot(t * 1e6, vectors["vbp"] * 1e3, linewidth=0.5)
    top.set_ylabel("BP (mV)")
    top.grid(True, color="0.85")
    bottom.step(t * 1e6, code, where="post", label="code")
    bottom.step(t * 1e6, 40 * (vectors["v(xip.slice)"] > threshold), where="post", label="coarse (x40)")
    bottom.step(t * 1e6, 60 * (vectors["v(done)"] > threshold), where="post", label="done (x60)")
    finish(figure, bottom, out, "calibration.png", "time (us)", "setting", loc="lower right")


def residuals(build, out):
    figure, axis = plt.subplots(figsize=SIZE)
    edges = np.linspace(-3, 3, 61)
    for corner in CORNERS:
        path = os.path.join(folder(build, "lawtune", "model", corner), "seeds.dat")
        errors = np.loadtxt(path, ndmin=1)
        if errors.size == 0 or not np.all(np.isfinite(errors)):
            raise SystemExit(f"plots: no errors in {path}")
        axis.hist(errors, bins=edges, histtype="step", label=f"{corner} ({errors.size} seeds)")
    for limit in (-3, 3):
        axis.axvline(limit, color="k", linestyle=":")
    finish(figure, axis, out, "residuals.png", "centre frequency error after calibration (%)", "seeds")


def drift(build, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = os.path.join(folder(build, "lawtune", "drift", corner), "drift_fc.csv")
        with open(path, newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if float(row["cal_temp"]) == 27]
        if len(rows) < 2:
            raise SystemExit(f"plots: no held setting found at 27 C in {path}")
        temps = [float(row["temp"]) for row in rows]
        fc = [float(row["fc_hz"]) / 1e6 for row in rows]
        axis.plot(temps, fc, marker="o", label=f"{corner} ({rows[0]['coarse']}, {rows[0]['code']})")
    axis.axhspan(20 * 0.98, 20 * 1.02, color="0.9", label="20 MHz +-2 %")
    finish(figure, axis, out, "drift.png", "temperature (C)", "fc at the setting found at 27 C (MHz)", ncol=2)


def table(build, out):
    """Every row at every corner from the run's values.csv, the locked rows and the project's own, as a
    markdown table on stdout."""
    rows = []
    for config in ("lawtune", "lawtune_core"):
        specs = []
        for name in (f"{config}.limits.toml", f"{config}.toml"):
            with open(os.path.join(ROOT, "signoff", name), "rb") as handle:
                specs += tomllib.load(handle).get("spec", [])
        path = os.path.join(build, config, "spec", "values.csv")
        if not os.path.exists(path):
            raise SystemExit(f"plots: no {path}")
        with open(path, newline="") as handle:
            values = list(csv.DictReader(handle))
        for spec in specs:
            found = [entry for entry in values if entry["row"] == spec["name"]]
            if not found:
                raise SystemExit(f"plots: no value of row {spec['name']} in {path}")
            bounds = [f"{word} {spec[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in spec]
            limit = ", ".join(bounds) + (" (stretch)" if spec.get("stretch") else "") if bounds else "reported"
            cells = []
            for corner in CORNERS:
                here = [entry for entry in found if entry["where"].split()[0] == corner]
                numbers = [float(entry["value"]) for entry in here]
                what = "mismatch samples" if any("sample" in entry["where"] for entry in here) else "values"
                if not here:
                    cells.append("")
                elif len(here) == 1:
                    cells.append(f"{numbers[0]:g}")
                else:
                    cells.append(f"{min(numbers):g} to {max(numbers):g} ({len(here)} {what})")
            unit = found[0]["unit"]
            rows.append(f"| {spec['name']} | {limit} {unit} | " + " | ".join(cells) + " |")
    header = "| row | limit | " + " | ".join(CORNERS) + " |\n|---|---|" + "---|" * len(CORNERS)
    print(header + "\n" + "\n".join(rows))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("build", nargs="?", default=os.path.join(ROOT, "build", "signoff"))
    parser.add_argument("-o", "--out", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--sweep", default=os.path.join(ROOT, "build", "signoff", "lawtune.sim.sweep"),
                        help="the sweep bench's folder from signoff sim (the tuning curves)")
    parser.add_argument("--table", action="store_true", help="print the results table instead of drawing")
    arguments = parser.parse_args()
    if arguments.table:
        table(arguments.build, arguments.out)
        return 0
    tuning(arguments.sweep, arguments.out)
    for plot in (response, noise, calibration, residuals, drift):
        plot(arguments.build, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
