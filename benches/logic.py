"""Logic bench: the SAR's self-checking bench in Verilator and its reset test in Icarus."""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "lawtune_sar.sv")
BENCH = os.path.join(ROOT, "benches", "logic", "lawtune_sar_tb.sv")
RESET = os.path.join(ROOT, "benches", "logic", "lawtune_sar_reset_tb.sv")
TIMEOUT = 600


def figure(text, name):
    """The integer of the one line 'name = N' in text; anything else is an error."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, flags=re.M)
    if len(found) != 1:
        raise ValueError(f"{name}: {len(found)} lines, expected one")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise ValueError(f"{name}: not a count: {found[0]!r}")
    return int(found[0])


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise SystemExit(f"logic: {command[0]} timed out") from error
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"logic: {command[0]} exited with {result.returncode}, see {folder}/{log}")
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    for tool in ("verilator", "iverilog", "vvp"):
        if not shutil.which(tool):
            raise SystemExit(f"logic: {tool} not found")

    run(["verilator", "--binary", "--timing", "-Wall", "--top-module", "lawtune_sar_tb",
         "-Mdir", "obj", BENCH, RTL, "-o", "lawtune_sar_tb"], folder, "verilator_build.log")
    bench = run([os.path.join(folder, "obj", "lawtune_sar_tb")], folder, "bench.log")
    for line in bench.splitlines():
        if line.startswith("FAIL") or line.startswith("span"):
            print(line, file=sys.stderr)

    run(["iverilog", "-g2012", "-o", "reset_tb", RESET, RTL], folder, "iverilog_build.log")
    reset = run(["vvp", "-n", "reset_tb"], folder, "reset.log")

    print(f"failures = {figure(bench, 'failures')}")
    print(f"unknown_outputs = {figure(reset, 'unknown_outputs')}")


if __name__ == "__main__":
    main()
