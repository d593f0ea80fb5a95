"""Design run for design review L2: each device's share of the output noise at one setting.

usage: python3 benches/noise_rank.py RUN_DIR OUT_DIR

RUN_DIR is a run folder of the optable bench at the setting, as
`signoff sim signoff/lawtune.toml optable --schematic --corner C --at slice=S
--at code=N` leaves it (build/signoff/.../spec/optable/C_code_N_slice_S). This
script copies its deck to OUT_DIR, drives the input through a 1 V ac source in
series with the 500 ohm source resistor of the positive side, and runs
ngspice's .noise of v(bpp, bpn) at 20 MHz with one summary point, which lists
every device's output noise density. The comparator's clock is held low, as
after done. It prints each instance's share of the output noise power, largest
first, and the sum of the shares. Outside CI: notes/noise-hot.md.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_run  # noqa: E402

F_NOISE = 20e6
SOURCE = "rsp icm inp 500"

CONTROL = f""".control
noise v(bpp,bpn) vnz lin 1 {F_NOISE:g} {F_NOISE:g} 1
setplot noise1
print all > contrib.txt
.endc
"""


def noise_deck(text):
    """run.sp with an ac source in series with the positive source resistor and a .noise control block."""
    lines = text.splitlines()
    places = [k for k, line in enumerate(lines) if line.strip().lower() == SOURCE]
    if len(places) != 1:
        raise ValueError(f"run.sp: {len(places)} lines '{SOURCE}', expected 1")
    lines[places[0]:places[0] + 1] = ["vnz icm nzp dc 0 ac 1", "rsp nzp inp 500"]
    return bench_run.replace_control("\n".join(lines) + "\n", CONTROL)


def contributions(text):
    """(output noise density, {instance: density}) in V/rtHz from ngspice's `print all` of a noise summary.

    A device's total is an onoise entry that no other entry extends by '.' or
    '_' (those are its parts: 1/f, channel, gate, resistances). The instance
    is the entry's path without the device letter and the kit's model wrapper.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if not match:
            raise ValueError(f"line {number}: not 'name = value': {line.strip()[:60]}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise ValueError(f"line {number}: value {match.group(2)!r} is not a number") from error
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"line {number}: value {value} is not a density")
        values[match.group(1).lower()] = value
    if "onoise_spectrum" not in values:
        raise ValueError("no onoise_spectrum")
    total = values.pop("onoise_spectrum")
    if total <= 0:
        raise ValueError("onoise_spectrum is not positive")
    names = [name for name in values if re.match(r"onoise[._]", name)]
    if not names:
        raise ValueError("no device entries (onoise.* or onoise_*)")
    tops = [name for name in names
            if not any(other != name and (name.startswith(other + ".") or name.startswith(other + "_"))
                       for other in names)]
    devices = {}
    for name in tops:
        path = name[len("onoise") + 1:]
        parts = path.split(".")
        if len(parts) > 1 and len(parts[0]) == 1:
            parts = parts[1:]  # the device letter of a device inside a subcircuit
        while len(parts) > 1 and (parts[-1].startswith("msky130_fd_pr__") or parts[-1] in ("x0", "rbody", "rhead")):
            parts = parts[:-1]  # the kit's wrapper, or a resistor's body and head inside it
        instance = ".".join(parts)
        devices[instance] = math.sqrt(devices.get(instance, 0.0) ** 2 + values[name] ** 2)
    return total, devices


def shares(total, devices):
    """[(instance, share of the output noise power)], largest first, and their sum."""
    ranked = sorted(((name, (density / total) ** 2) for name, density in devices.items()),
                    key=lambda item: (-item[1], item[0]))
    return ranked, sum(share for _, share in ranked)


def main(run_dir, out_dir):
    deck = bench_run.design_folder("noise_rank", run_dir, out_dir)
    try:
        deck = noise_deck(deck)
    except ValueError as error:
        raise SystemExit(f"noise_rank: {run_dir}/{error}")
    bench_run.ngspice("noise_rank", out_dir, "noise", deck)
    try:
        with open(os.path.join(out_dir, "contrib.txt")) as handle:
            total, devices = contributions(handle.read())
    except (OSError, ValueError) as error:
        raise SystemExit(f"noise_rank: {out_dir}/contrib.txt: {error}")
    ranked, whole = shares(total, devices)
    print(f"output_noise_nv = {1e9 * total:.3f}")
    for name, share in ranked:
        if share >= 1e-3:
            print(f"{name} = {100 * share:.2f} %")
    print(f"sum_of_shares_pct = {100 * whole:.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
