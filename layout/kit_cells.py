"""The kit's standard cells as laid out: Magic extracts the kit's own layouts of the sky130_fd_sc_hd cells
that the IP and its benches instance, with each device's junction areas and perimeters and every
capacitance of the drawn cell (to the substrate and between nets), the way the core's layout is
extracted. The kit's SPICE library of these cells carries neither.

    python3 layout/kit_cells.py -o build/kitcells/sky130_fd_sc_hd_laid_out.spice

The output is generated, never committed. Each subcircuit keeps the kit library's port order; a cell
whose ports or device count differ from the kit library's, or a device without junction areas, stops
the run."""
import argparse
import os
import re
import shutil
import subprocess
import sys

LIBRARY = "sky130_fd_sc_hd"
# the cells of ip/lawtune.spice (clock path, clock gate, drivers) and the benches' loads (buf_1)
CELLS = ["clkbuf_4", "dlygate4sd3_1", "dlclkp_1", "buf_2", "inv_2", "buf_1"]
MAGIC_TIMEOUT_S = 300

EXTRACT = """load {cell}
select top cell
extract path {folder}
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {folder}/{cell}.spice
"""


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("kit_cells: PDK_ROOT is not set")
    paths = {
        "mag": os.path.join(root, "sky130A", "libs.ref", LIBRARY, "mag"),
        "spice": os.path.join(root, "sky130A", "libs.ref", LIBRARY, "spice", f"{LIBRARY}.spice"),
        "magicrc": os.path.join(root, "sky130A", "libs.tech", "magic", "sky130A.magicrc"),
    }
    for name, path in paths.items():
        if not os.path.exists(path):
            raise SystemExit(f"kit_cells: the kit's {name} is missing: {path}")
    return paths


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in TEXT, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", joined):
        name, ports, body = match.group(1), match.group(2).split(), match.group(3)
        found[name] = (ports, [line for line in body.splitlines() if line.strip() and not line.startswith("*")])
    return found


def devices(body):
    return [line for line in body if line[:1].lower() in "xm"]


def checked_cell(name, kit, extracted):
    """The extracted subcircuit NAME as text, in the kit library's port order. KIT and EXTRACTED are
    (ports, body) pairs; ports that differ as sets, a device count that differs, a subcircuit instance
    that is not a kit device, or a device without ad, as, pd and ps raise ValueError."""
    kit_ports, kit_body = kit
    ports, body = extracted
    if sorted(ports) != sorted(kit_ports):
        raise ValueError(f"{name}: extracted ports {ports}, the kit library's {kit_ports}")
    laid_out, netlisted = devices(body), devices(kit_body)
    if len(laid_out) != len(netlisted):
        raise ValueError(f"{name}: {len(laid_out)} devices extracted, {len(netlisted)} in the kit library")
    for line in laid_out:
        fields = line.split()
        model = next((field for field in fields[1:] if "=" not in field and field.startswith("sky130_fd_pr__")), None)
        keys = {field.split("=")[0].lower() for field in fields if "=" in field}
        if model is None or not {"ad", "as", "pd", "ps", "w", "l"} <= keys:
            raise ValueError(f"{name}: device without a kit model or junction areas: {line}")
    return "\n".join([f".subckt {name} {' '.join(kit_ports)}", *body, ".ends"]) + "\n"


def extract(cells, folder, paths):
    """Run Magic once over CELLS in FOLDER; {cell name: extracted netlist text}."""
    os.makedirs(folder, exist_ok=True)
    script = []
    for cell in cells:
        full = f"{LIBRARY}__{cell}"
        shutil.copyfile(os.path.join(paths["mag"], f"{full}.mag"), os.path.join(folder, f"{full}.mag"))
        script.append(EXTRACT.format(cell=full, folder=os.path.abspath(folder)))
    script.append("quit -noprompt\n")
    with open(os.path.join(folder, "extract.tcl"), "w") as handle:
        handle.write("".join(script))
    with open(os.path.join(folder, "magic.log"), "w") as log:
        try:
            run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", paths["magicrc"], "extract.tcl"],
                                 cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                 timeout=MAGIC_TIMEOUT_S)
        except FileNotFoundError:
            raise SystemExit("kit_cells: magic is not installed")
        except subprocess.TimeoutExpired:
            raise SystemExit(f"kit_cells: magic took over {MAGIC_TIMEOUT_S} s, see {folder}/magic.log")
    if run.returncode != 0:
        raise SystemExit(f"kit_cells: magic failed ({run.returncode}), see {folder}/magic.log")
    texts = {}
    for cell in cells:
        path = os.path.join(folder, f"{LIBRARY}__{cell}.spice")
        if not os.path.exists(path):
            raise SystemExit(f"kit_cells: magic wrote no {path}, see {folder}/magic.log")
        with open(path) as handle:
            texts[f"{LIBRARY}__{cell}"] = handle.read()
    return texts


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    paths = kit_paths()
    with open(paths["spice"]) as handle:
        kit = subcircuits(handle.read())
    folder = os.path.join(os.path.dirname(os.path.abspath(args.output)), "work")
    texts = extract(CELLS, folder, paths)
    out = [f"* Generated by layout/kit_cells.py (not committed): the kit's {LIBRARY} cells",
           f"* {', '.join(CELLS)} as laid out, extracted by Magic from $PDK_ROOT/sky130A/libs.ref/{LIBRARY}/mag",
           "* with junction areas and capacitance (ext2spice cthresh 0); ports in the kit library's order.", ""]
    for name, text in texts.items():
        cells = subcircuits(text)
        if name not in cells or name not in kit:
            raise SystemExit(f"kit_cells: {name} is missing from Magic's netlist or the kit library")
        try:
            out.append(checked_cell(name, kit[name], cells[name]))
        except ValueError as error:
            raise SystemExit(f"kit_cells: {error}")
    with open(args.output, "w") as handle:
        handle.write("\n".join(out))
    print(f"kit_cells: {len(texts)} cells written to {args.output}")


if __name__ == "__main__":
    sys.exit(main())
