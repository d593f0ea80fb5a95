"""Design run for E4 and B5: a candidate of the core's cell for the im3, cal and pair-study benches.

usage: python3 benches/cell_candidate.py NAME 'REGEX=FACTOR[:NF]' ...

Copies ip/ to build/cand/NAME/ip and scales the width of every core device whose
instance name matches REGEX by FACTOR (with NF, sets its finger count), the
drain and source areas and perimeters recomputed as the core's netlist gives
them (0.29 um columns, inner drains for an even finger count). Then writes
build/cand/NAME/lawtune.toml, the crossings' scratch configuration
(benches/crossings.py) with its schematic path on the copy, so that for
example `signoff sim build/cand/NAME/lawtune.toml im3 --schematic --corner
ss_cold --samples 0` runs the candidate. Outside CI: notes/im3-ranking.md.
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def geometry(width, fingers):
    """Drain area, source area, drain perimeter, source perimeter (um, um2) of a device of FINGERS."""
    finger = width / fingers
    drains, sources = ((fingers // 2, fingers // 2 + 1) if fingers % 2 == 0
                       else ((fingers + 1) // 2, (fingers + 1) // 2))
    area, perimeter = finger * 0.29, 2 * finger + 0.58
    return drains * area, sources * area, drains * perimeter, sources * perimeter


def scaled(line, factor, fingers=None):
    """LINE with its W scaled by FACTOR (and nf set to FINGERS) and its ad, as, pd, ps recomputed."""
    match = re.search(r"\bW=([\d.]+)", line)
    if not match:
        raise SystemExit(f"cell_candidate: no W in {line!r}")
    width = float(match.group(1)) * factor
    if fingers is None:
        fingers = int(re.search(r"\bnf=(\d+)", line).group(1))
    line = re.sub(r"\bnf=\d+", f"nf={fingers}", re.sub(r"\bW=[\d.]+", f"W={width:.6g}", line))
    for key, value in zip(("ad", "as", "pd", "ps"), geometry(width, fingers)):
        line = re.sub(rf"\b{key}=[\d.]+", f"{key}={value:.5g}", line)
    return line


def main(name, rules):
    out = os.path.join(ROOT, "build", "cand", name)
    shutil.rmtree(out, ignore_errors=True)
    shutil.copytree(os.path.join(ROOT, "ip"), os.path.join(out, "ip"))
    path = os.path.join(out, "ip", "lawtune_core.spice")
    with open(path) as handle:
        lines = handle.read().split("\n")
    parsed = []
    for rule in rules:
        pattern, _, value = rule.partition("=")
        factor, _, fingers = value.partition(":")
        parsed.append((re.compile(pattern), float(factor), int(fingers) if fingers else None, rule))
    for pattern, factor, fingers, rule in parsed:
        hits = [k for k, line in enumerate(lines) if pattern.fullmatch(line.split(" ")[0])]
        if not hits:
            raise SystemExit(f"cell_candidate: {rule!r} matches no device")
        for k in hits:
            lines[k] = scaled(lines[k], factor, fingers)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    subprocess.run([sys.executable, os.path.join(ROOT, "benches", "crossings.py"), out], check=True)
    config = os.path.join(out, "lawtune.toml")
    with open(config) as handle:
        text = handle.read()
    text = text.replace('name = "crossings"', f'name = "cand_{name}"', 1)
    text, count = re.subn(r'(?m)^schematic = "ip/', f'schematic = "build/cand/{name}/ip/', text)
    if count != 1:
        raise SystemExit("cell_candidate: the configuration has no single schematic path")
    with open(config, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2:])
