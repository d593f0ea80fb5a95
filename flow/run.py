"""Flow bench: lawtune_sar through the stock OpenROAD flow on sky130hd, then its routing and
antenna violations and its worst setup and hold slack at the slow and fast corners."""
import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
LIBS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
RUN = os.path.join("sky130hd", "lawtune_sar", "base")
TIMEOUT = 1800


def last_count(text, pattern, name):
    """The count of the last line that matches pattern (one group); none is an error."""
    found = re.findall(pattern, text)
    if not found:
        raise ValueError(f"{name}: no line found")
    return int(found[-1])


def route_violations(log):
    return last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "detailed route")


def antenna_violations(log):
    nets = last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna nets")
    pins = last_count(log, r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "antenna pins")
    return nets + pins


def worst_slack(text, kind):
    """Worst slack in ns of 'report_worst_slack -max' (kind max) or '-min' (kind min)."""
    found = re.findall(rf"^worst slack {kind} (\S+)$", text, flags=re.M)
    if len(found) != 1:
        raise ValueError(f"worst slack {kind}: {len(found)} lines, expected one")
    value = float(found[0])
    if value != value or abs(value) == float("inf"):
        raise ValueError(f"worst slack {kind}: {found[0]}")
    return value


def run(command, folder, log, env):
    try:
        result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise SystemExit(f"flow: {command[0]} timed out") from error
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"flow: {' '.join(command[:3])} exited with {result.returncode}, see {folder}/{log}")
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    os.makedirs(folder, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise SystemExit("flow: FLOW_HOME does not hold the OpenROAD flow scripts")
    if not shutil.which("openroad"):
        raise SystemExit("flow: openroad not found")
    env = dict(os.environ, TMPDIR="/tmp", FLOW_DIR=FLOW)

    run(["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={FLOW}/config.mk",
         f"FLOW_DIR={FLOW}", "NUM_CORES=2"], folder, "flow.log", env)
    with open(os.path.join(folder, "logs", RUN, "5_2_route.log")) as handle:
        route = handle.read()
    violations = route_violations(route) + antenna_violations(route)

    setup, hold = [], []
    for corner, lib in CORNERS.items():
        corner_env = dict(env, RESULTS=os.path.join(folder, "results", RUN), LIB=os.path.join(LIBS, lib))
        text = run(["openroad", "-no_init", "-exit", os.path.join(FLOW, "timing.tcl")], folder,
                   f"timing_{corner}.log", corner_env)
        setup.append(worst_slack(text, "max"))
        hold.append(worst_slack(text, "min"))
        print(f"setup_slack_ns_{corner} = {setup[-1]:.4f}")
        print(f"hold_slack_ns_{corner} = {hold[-1]:.4f}")

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")


if __name__ == "__main__":
    main()
