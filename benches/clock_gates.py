"""Design run, outside CI: the comparator clock's delay after the clk pin for several counts of delay
gates, with the kit's cell netlists and with the kit cells as laid out (the model bench's clock deck,
0.05 ns step, into the comparator and its wire).

    python3 benches/clock_gates.py --config OUT_DIR   writes OUT_DIR/lawtune.toml, then
    signoff sim OUT_DIR/lawtune.toml clock_gates --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0

As a bench it prints delay_CELLS_N_ns for CELLS lib (the kit's netlists) and laid, and N in GATES
(default 3,4,5,6,8)."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_run  # noqa: E402
import model  # noqa: E402

ROOT = bench_run.ROOT
KIT_NETLISTS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                            "sky130_fd_sc_hd.spice")
BENCH = """
[[bench]]
name = "clock_gates"
command = "python3 benches/clock_gates.py"
cell = ["lawtune_core", "lawtune_dac", "lawtune_comp", "lawtune_bias"]
"""


def with_gates(path, gates):
    """The clock path's lines (model.clock_path) with GATES delay gates between the buffer and the gate."""
    kept = [line for line in path.splitlines(True) if not re.match(r"xdly\d+\s", line)]
    chain = "".join(f"xdly{k} {'clkb' if k == 1 else f'clkd{k - 1}'} 0 0 vddd vddd clkd{k} "
                    "sky130_fd_sc_hd__dlygate4sd3_1\n" for k in range(1, gates + 1))
    text, count = re.subn(r"(?m)^xgate \S+ ", f"xgate {f'clkd{gates}' if gates else 'clkb'} ", "".join(kept))
    if count != 1:
        raise SystemExit("clock_gates: the clock path has no clock gate")
    return chain + text


def config(out_dir):
    with open(os.path.join(ROOT, "signoff", "lawtune.toml")) as handle:
        text = handle.read()
    try:
        text = bench_run.without_faults(text)
    except ValueError as error:
        raise SystemExit(f"clock_gates: signoff/lawtune.toml: {error}")
    # the clock path needs the core's schematic only
    text, count = re.subn(r'(?m)^\[\[cell\]\]\nname = "lawtune_core"\nlayout = "[^"]*"\n', "", text)
    if count != 1:
        raise SystemExit("clock_gates: signoff/lawtune.toml has no [[cell]] entry of the drawn core")
    os.makedirs(out_dir, exist_ok=True)
    with open(os.path.join(out_dir, "lawtune.toml"), "w") as handle:
        handle.write('name = "clock_gates"\n' + text + BENCH)


def main():
    folder = bench_run.environment("clock_gates", "SIGNOFF_DIR")
    vddd = float(bench_run.environment("clock_gates", "SIGNOFF_VDDD"))
    header = bench_run.environment("clock_gates", "SIGNOFF_HEADER")
    netlist = bench_run.environment("clock_gates", "SIGNOFF_NETLIST")
    if not os.path.exists(KIT_NETLISTS):
        raise SystemExit(f"clock_gates: {KIT_NETLISTS} is missing (PDK_ROOT)")
    path = model.clock_path()
    for cells, library in (("lib", KIT_NETLISTS), ("laid", bench_run.kit_cells("clock_gates"))):
        for gates in (int(count) for count in os.environ.get("GATES", "3,4,5,6,8").split(",")):
            name = f"clock_{cells}_{gates}"
            deck = model.CLOCK_DECK.format(header=header, netlist=netlist, cells=library,
                                           clock_path=with_gates(path, gates))
            bench_run.ngspice("clock_gates", folder, name, deck)
            delay = model.sampling_record(folder, vddd)["delay_s"]
            os.replace(os.path.join(folder, "clock.dat"), os.path.join(folder, f"{name}.dat"))
            print(f"delay_{cells}_{gates}_ns = {1e9 * delay:.3f}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--config"] and len(sys.argv) == 3:
        config(sys.argv[2])
    elif sys.argv[1:]:
        raise SystemExit(__doc__)
    else:
        main()
