"""Writes the scratch configuration for runs at the RC crossings, outside CI.

usage: python3 benches/crossings.py [OUT_DIR]   (default build/crossings)

OUT_DIR gets lawtune.toml, a copy of signoff/lawtune.toml that includes
OUT_DIR/lawtune.limits.toml: the locked limits with the crossings added after
the five corners (signoff needs tt among them). Then, for example,
`signoff sim build/crossings/lawtune.toml cal --corner ss_lowrc_hot --samples 0`,
whose run folders are build/signoff/crossings.sim.BENCH.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_run  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the resistor and MIM corners against the transistors' own, each at the supply that is worse for it
CROSSINGS = [
    ("ss_lowrc_hot", "ss", 1.7, 85, "low", "low"),
    ("ss_lowrc_cold", "ss", 1.7, -40, "low", "low"),
    ("ff_highrc_cold", "ff", 1.9, -40, "high", "high"),
    ("ff_highrc_hot", "ff", 1.7, 85, "high", "high"),
]


def corner_entries():
    lines = []
    for name, process, vdd, temp, res, cap in CROSSINGS:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{res}"', f'cap = "{cap}"', f"params = {{vddd = {vdd}}}"]
    return "\n".join(lines) + "\n"


def with_crossings(limits):
    """The limits text with the crossings' corners after its last [[corner]] entry."""
    starts = [match.start() for match in re.finditer(r"(?m)^\[\[corner\]\]\s*$", limits)]
    if not starts:
        raise ValueError("limits: no [[corner]] entries")
    following = re.search(r"(?m)^\[\[(?!corner\]\])", limits[starts[-1]:])
    cut = starts[-1] + following.start() if following else len(limits)
    return limits[:cut].rstrip("\n") + "\n" + corner_entries() + "\n" + limits[cut:]


def main(out_dir):
    out_rel = os.path.relpath(os.path.abspath(out_dir), ROOT)
    with open(os.path.join(ROOT, "signoff", "lawtune.limits.toml")) as handle:
        limits = with_crossings(handle.read())
    with open(os.path.join(ROOT, "signoff", "lawtune.toml")) as handle:
        config = handle.read()
    config, count = re.subn(r'(?m)^include = "signoff/lawtune.limits.toml"$',
                            f'include = "{out_rel}/lawtune.limits.toml"', config)
    if count != 1:
        raise SystemExit("crossings: signoff/lawtune.toml has no include of signoff/lawtune.limits.toml")
    # a scratch run only simulates, in run folders of its own name
    try:
        config = bench_run.without_faults(config)
    except ValueError as error:
        raise SystemExit(f"crossings: signoff/lawtune.toml: {error}")
    config = 'name = "crossings"\n' + config
    os.makedirs(out_dir, exist_ok=True)
    with open(os.path.join(out_dir, "lawtune.limits.toml"), "w") as handle:
        handle.write(limits)
    with open(os.path.join(out_dir, "lawtune.toml"), "w") as handle:
        handle.write(config)
    print(os.path.join(out_rel, "lawtune.toml"))


if __name__ == "__main__":
    if len(sys.argv) > 2:
        raise SystemExit(__doc__)
    main(sys.argv[1] if len(sys.argv) == 2 else os.path.join(ROOT, "build", "crossings"))
