"""Run block decks at tt and the three 1.62 V corners, and print their figures as a table."""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# name: (section, vdd, temp); passives stay typical in these block runs
CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.62, -20),
    "ff_cold": ("ff", 1.62, -20),
    "ss_hot": ("ss", 1.62, 85),
}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$", re.I)
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|failed", re.I | re.M)


def run(deck, corner):
    section, vdd, temp = CORNERS[corner]
    folder = ROOT / "build" / "corners" / f"{Path(deck).stem}.{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n"
                                       f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (folder / "corner.spice").write_text(f".lib {LIBRARY} {section}\n.temp {temp}\n.param vdd={vdd}\n")
    text = (ROOT / deck).read_text()
    (folder / "deck.sp").write_text(text.replace("$ROOT", str(ROOT)))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode or FAILURE.search(log):
        raise RuntimeError(f"{deck} at {corner} failed; see {folder / 'run.log'}")
    return [(name, float(value)) for name, value in (match.groups() for match in map(FIGURE.match, log.split("\n")) if match)]


def main(decks):
    jobs = [(deck, corner) for deck in decks for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))
    for deck in decks:
        print(f"\n{deck}\n")
        names = list(dict.fromkeys(name for corner in CORNERS for name, _ in results[deck, corner]))
        print("| figure | " + " | ".join(CORNERS) + " |")
        print("|---" * (len(CORNERS) + 1) + "|")
        for name in names:
            cells = [next((f"{value:.4g}" for key, value in results[deck, corner] if key == name), "") for corner in CORNERS]
            print(f"| {name} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1:])
