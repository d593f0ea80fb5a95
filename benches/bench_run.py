"""What the command benches and the design runs share: the variables signoff sets, one ngspice run in
the run folder, and a design run's copy of a sign-off run folder."""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# the kit's standard cells as laid out (junction areas and capacitance), written by `make kitcells`
KIT_CELLS = os.path.join(ROOT, "build", "kitcells", "sky130_fd_sc_hd_laid_out.spice")


def environment(bench, name):
    """The value of variable NAME; a bench cannot run without it."""
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{bench}: {name} is not set")
    return value


def without_faults(config):
    """A copy of a sign-off configuration's TEXT without its [[fault]] entries (each with its comment
    line above it, all after the benches and rows): the faults belong to the sign-off, and a scratch
    run only simulates."""
    parts = re.split(r"(?m)^# [^\n]*\n\[\[fault\]\]", config)
    if len(parts) < 2:
        raise ValueError("configuration: no commented [[fault]] entry")
    return parts[0]


def kit_cells(bench):
    """The path of the kit's standard cells as laid out; a bench cannot run without them."""
    if not os.path.exists(KIT_CELLS):
        raise SystemExit(f"{bench}: {KIT_CELLS} is missing (make kitcells)")
    return KIT_CELLS


def ngspice(bench, folder, name, text):
    """Write NAME.sp in FOLDER, run it in batch mode there and return its log, NAME.log."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise SystemExit(f"{bench}: ngspice failed ({run.returncode}), see {log_path}")
    with open(log_path) as log:
        return log.read()


def design_folder(bench, run_dir, out_dir, edit_cells=None):
    """Copy cells.spice of a sign-off run folder into OUT_DIR, through EDIT_CELLS if given, with the kit's
    ngspice settings; return the folder's run.sp."""
    texts = {}
    for name in ("cells.spice", "run.sp"):
        try:
            with open(os.path.join(run_dir, name)) as handle:
                texts[name] = handle.read()
        except OSError as error:
            raise SystemExit(f"{bench}: {run_dir} has no readable {name}: {error.strerror}")
    os.makedirs(out_dir, exist_ok=True)
    with open(os.path.join(out_dir, "cells.spice"), "w") as handle:
        handle.write(edit_cells(texts["cells.spice"]) if edit_cells else texts["cells.spice"])
    # the kit's models need ngspice's hs and a compatibility modes, as in the sign-off runs
    with open(os.path.join(out_dir, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return texts["run.sp"]


def replace_control(text, control):
    """A deck with its one .control ... .endc block replaced by CONTROL."""
    new, count = re.subn(r"(?ims)^\.control$.*?^\.endc$\n?", lambda _: control, text)
    if count != 1:
        raise ValueError(f"run.sp: {count} control blocks, expected 1")
    return new
