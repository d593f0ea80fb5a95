"""layout/lawtune_core.py follows the schematic and refuses one that its floorplan does not fit."""

import copy
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lawtune_core.py"
PORTS = "inp inn bpp bpn lpp lpn itail_in itail1 itail2 vcm calh calhb slice vdd vss".split()


def core_lines():
    """The committed core without its ideal wire-estimate capacitors."""
    text = (ROOT / "ip" / "lawtune_core.spice").read_text()
    return [line for line in text.splitlines() if not re.match(r"C\w+\s", line)]


def draw(tmp_path, lines):
    schematic = tmp_path / "core.spice"
    schematic.write_text("\n".join(lines) + "\n")
    gds = tmp_path / "core.gds"
    run = subprocess.run([sys.executable, str(SCRIPT), str(schematic), "-o", str(gds)],
                         capture_output=True, text=True, cwd=ROOT)
    return run, gds


def edit(lines, name, pattern, replacement):
    out = [re.sub(pattern, replacement, line) if line.startswith(name + " ") else line for line in lines]
    assert out != lines, f"{name} not edited"
    return out


def param(line, key):
    return float(re.search(rf"\b{key}=([\d.]+)", line)[1])


def on_grid(um):
    """To the 5 nm grid that the script draws on."""
    return round(round(um / 0.005) * 0.005, 3)


def finger_widths(lines):
    """W/nf of every MOS in the schematic, snapped as the script snaps it."""
    return {on_grid(on_grid(param(line, "W")) / param(line, "nf")) for line in lines if re.match(r"X\w+\s.*_[np]fet_", line)}


def diff_heights(gds):
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    return {round(p.bounding_box()[1][1] - p.bounding_box()[0][1], 3)
            for p in cell.polygons if (p.layer, p.datatype) == (65, 20)}


def scale_widths(lines, names, factor):
    for name in names:
        lines = edit(lines, name, r"\bW=([\d.]+)", lambda m: f"W={float(m[1]) * factor:g}")
    return lines


def test_draws_the_core_with_every_port_labelled(tmp_path):
    lines = core_lines()
    run, gds = draw(tmp_path, lines)
    assert run.returncode == 0, run.stdout + run.stderr
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    assert {label.text for label in cell.labels} == set(PORTS)
    # the drawn area lies between the devices' own area and five times it
    devices = sum(param(line, "W") * param(line, "L") for line in lines if re.match(r"X\w+\s.*(fet_|cap_mim)", line))
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert devices < (x1 - x0) * (y1 - y0) < 5 * devices


def test_core_is_within_the_area_budget(tmp_path):
    run, gds = draw(tmp_path, core_lines())
    assert run.returncode == 0, run.stdout + run.stderr
    (x0, y0), (x1, y1) = gdstk.read_gds(str(gds)).top_level()[0].bounding_box()
    assert (x1 - x0) * (y1 - y0) < 0.1e6


def test_refuses_an_array_off_its_centroid(tmp_path):
    # C1P and C1N exchanged in the first two bottom columns: each keeps five units, the centroids part
    text = SCRIPT.read_text()
    row = '["XC1P", "XC1N", "XC1N", '
    assert text.count(row) == 1
    script = tmp_path / "lawtune_core.py"
    script.write_text(text.replace(row, '["XC1N", "XC1P", "XC1N", '))
    (tmp_path / "core.spice").write_text("\n".join(core_lines()) + "\n")
    gds = tmp_path / "core.gds"
    run = subprocess.run([sys.executable, str(script), str(tmp_path / "core.spice"), "-o", str(gds)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert "bpp and bpn do not share one centroid" in run.stdout + run.stderr
    assert not gds.exists()


def test_each_diffusion_is_a_schematic_finger(tmp_path):
    lines = core_lines()
    run, gds = draw(tmp_path, lines)
    assert run.returncode == 0, run.stdout + run.stderr
    assert diff_heights(gds) == finger_widths(lines)


def test_finger_width_follows_a_resize(tmp_path):
    group = ("XM1P", "XM1N", "XM1SP", "XM1SN")
    lines = scale_widths(core_lines(), group, 1.25)
    run, gds = draw(tmp_path, lines)
    assert run.returncode == 0, run.stdout + run.stderr
    assert finger_widths([line for line in lines if line.split()[:1] and line.split()[0] in group]) <= diff_heights(gds)
    assert diff_heights(gds) == finger_widths(lines)


def test_finger_count_follows_the_schematic(tmp_path):
    # twice the fingers at the same finger width: the floorplan's runs no longer add up
    lines = edit(core_lines(), "XM2P", r"\bnf=(\d+)", lambda m: f"nf={2 * int(m[1])}")
    lines = scale_widths(lines, ["XM2P"], 2)
    run, gds = draw(tmp_path, lines)
    assert run.returncode != 0
    assert "XM2P is drawn with" in run.stdout + run.stderr
    assert not gds.exists()


@pytest.mark.parametrize("change, says", [
    (lambda lines: [line for line in lines if not line.startswith("XM1N ")], "XM1N"),
    (lambda lines: lines[:-1] + ["XMNEW vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1", lines[-1]], "XMNEW"),
    (lambda lines: scale_widths(lines, ["XM1SP"], 1.5), "mixes finger widths"),
    (lambda lines: [line for line in lines if not line.startswith("XC1P4 ")], "XC1P"),
    (lambda lines: lines[:-1] + ["CWEST bpp vss 60f", lines[-1]], "CWEST"),
    (lambda lines: edit(lines, "XC2N1", r"W=30", "W=20"), "differ in size"),
    (lambda lines: edit(lines, "XC1N2", r"^XC1N2 bpn vss", "XC1N2 bpn lpn"), "not vss"),
    (lambda lines: edit(lines, "XHS1", r"vdd vdd", "vdd vss"), "XHS1 has its body on vss"),
])
def test_refuses_a_schematic_that_the_floorplan_does_not_fit(tmp_path, change, says):
    run, gds = draw(tmp_path, change(core_lines()))
    assert run.returncode != 0
    assert says in run.stdout + run.stderr
    assert not gds.exists()


def script_module():
    """layout/lawtune_core.py as a module, for its placement data."""
    spec = importlib.util.spec_from_file_location("lawtune_core_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def islands(tmp_path):
    """Each drawn diffusion's fingers, left to right, by owner ('~' a dummy), from the script's floorplan."""
    module = script_module()
    schematic = tmp_path / "core.spice"
    schematic.write_text("\n".join(core_lines()) + "\n")
    _, _, blocks, _ = module.floorplan(str(schematic))
    return module, [it for row in blocks if isinstance(row, module.Row) for it in row.items
                    if isinstance(it, module.Island)]


def gates_on_each_diffusion(gds):
    """How many poly fingers cross each diffusion of the GDS, the whole height of it."""
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    boxes = {key: [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == key]
             for key in ((65, 20), (66, 20))}
    counts = []
    for (dx0, dy0), (dx1, dy1) in boxes[(65, 20)]:
        counts.append(sum(1 for (px0, py0), (px1, py1) in boxes[(66, 20)]
                          if dx0 < px0 and px1 < dx1 and py0 < dy0 and dy1 < py1))
    return sorted(counts)


def test_matched_devices_have_no_finger_at_a_diffusion_end(tmp_path):
    module, drawn = islands(tmp_path)
    ends = {}
    for it in drawn:
        owners = it.owners
        # dummies only at the ends of a diffusion, never alone on it
        inner = owners[it.ends[0]:len(owners) - it.ends[1]]
        assert "~" not in inner and inner, owners
        for name in inner:
            ends.setdefault(name, 0)
        for name in (owners[0], owners[-1]):
            if name != "~":
                ends[name] += 1
    assert len(module.MATCHED) == 20
    for group, names in module.MATCHED.items():
        counts = {name: ends[name] for name in names.split()}
        assert set(counts.values()) == {0}, (group, counts)
    # each dummy is shorted: its gate and both its columns on one net, so that LVS drops it
    for it in drawn:
        for k, dummy in enumerate(it.dummy):
            if dummy:
                assert it.gates[k] == it.cols[k] == it.cols[k + 1], it.owners
    # the GDS draws these diffusions: as many of them, each with as many fingers
    run, gds = draw(tmp_path, core_lines())
    assert run.returncode == 0, run.stdout + run.stderr
    assert gates_on_each_diffusion(gds) == sorted(len(it.owners) for it in drawn)


def patched(tmp_path, old, new):
    """A copy of the script with one floorplan entry changed, run on the committed core."""
    text = SCRIPT.read_text()
    assert text.count(old) == 1, old
    script = tmp_path / "lawtune_core.py"
    script.write_text(text.replace(old, new))
    (tmp_path / "core.spice").write_text("\n".join(core_lines()) + "\n")
    gds = tmp_path / "core.gds"
    run = subprocess.run([sys.executable, str(script), str(tmp_path / "core.spice"), "-o", str(gds)],
                         capture_output=True, text=True, cwd=ROOT)
    return run, gds


@pytest.mark.parametrize("old, new, says", [
    # GmIn's first signal pair without its right dummy: XMG1P holds that end
    ('"~1 XMG1P:1 XMG1SP:1 XMG1SN:1 XMG1N:2 XMG1SN:1 XMG1SP:1 XMG1P:1 ~1"',
     '"~1 XMG1P:1 XMG1SP:1 XMG1SN:1 XMG1N:2 XMG1SN:1 XMG1SP:1 XMG1P:1"',
     "GmIn's first signal pair and slice has unequal fingers next to a diffusion end "
     "(XMG1P 1, XMG1N 0, XMG1SP 0, XMG1SN 0)"),
    # Gm1's slice without its left dummy: XM1SP holds that end
    ('"~1 XM1SP:2 XM1SN:4', '"XM1SP:2 XM1SN:4',
     "Gm1's pair and slice has unequal fingers next to a diffusion end (XM1P 0, XM1N 0, XM1SP 1, XM1SN 0)"),
    # a tail island with no dummies: the reference and one CMFB source hold the ends
    ('"~1 XMS1A:3 XMT1:42 XMD1:9 ~1"', '"XMS1A:3 XMT1:42 XMD1:9"',
     "Gm1's tail mirror has unequal fingers next to a diffusion end (XMD1 1, XMT1 0, XMB1 0, XMS1A 1, XMS1B 0)"),
    # a dummy inside a group is no dummy at a diffusion end
    ('"~1 XMBP:1 XMBN:2 XMBP:1 ~1"', '"~1 XMBP:1 ~1 XMBN:2 XMBP:1 ~1"', "go first or last in an island"),
])
def test_refuses_a_floorplan_with_unequal_diffusion_ends(tmp_path, old, new, says):
    run, gds = patched(tmp_path, old, new)
    assert run.returncode != 0
    assert says in run.stdout + run.stderr
    assert not gds.exists()


def test_floorplan_function_refuses_a_group_without_dummies(tmp_path):
    module = script_module()
    rows = copy.deepcopy(module.ROWS)
    pairs = next(row for row in rows if isinstance(row, dict) and row["name"] == "pairs")
    pairs["islands"] = [text.replace("~1 XMBP:1", "XMBP:1") for text in pairs["islands"]]
    schematic = tmp_path / "core.spice"
    schematic.write_text("\n".join(core_lines()) + "\n")
    with pytest.raises(SystemExit) as refused:
        module.floorplan(str(schematic), rows)
    assert "the damping pair and its slice has unequal fingers next to a diffusion end (XMBP 1, XMBN 0" in str(refused.value)
