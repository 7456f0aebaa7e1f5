"""One ngspice run in a folder of its own, and the commit that a record names."""

import re
import subprocess

# signoff counts a command bench as one job of its -j cores, so a command bench runs its ngspice runs one
# at a time. With the ripple, agree and model runs side by side, a whole signoff run put up to 31 runs on
# 8 cores, and one chan run at tt took 579 s of CPU against 145 s alone.
RUNS_AT_ONCE = 1

# Any of these in a log fails the run, whatever ngspice's exit code says.
FAILURE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small", re.I | re.M)


def ngspice(folder, name, text, timeout=3600):
    """Write text to folder/name.sp, run it in batch mode there, keep folder/name.log and return the log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or FAILURE.search(log):
        raise RuntimeError(f"ngspice run {name} failed; see {folder / (name + '.log')}")
    return log


def commit():
    """The project's commit, marked when the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout
    return f"{head or 'unknown'}{' with local changes' if dirty.strip() else ''}"
