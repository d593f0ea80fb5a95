"""What the command benches share: the variables signoff sets, and one ngspice run in the run folder."""
import os
import subprocess


def environment(bench, name):
    """The value of variable NAME; a bench cannot run without it."""
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{bench}: {name} is not set")
    return value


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
