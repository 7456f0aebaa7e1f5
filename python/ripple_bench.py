"""Ripple bench: the 150 mV step without VDD ripple, and with a ripple edge 10 ns before each sampled instant.

ngspice can't restart the Icarus co-simulation within one deck, so each run is a deck of its own.
"""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import channel_timeline

ROOT = Path.cwd()
SEQUENCER = "build/rtl/sequencer.vvp"

# Instants that freeze a ripple error: the RST1 and RST2 releases (the starts of the windows) and
# the two ADC samples, read from the benches' own timeline
TIMELINE = channel_timeline.read()
TARGETS = {"rst1": TIMELINE["tsig"], "rst2": TIMELINE["trst2"],
           "sample1": TIMELINE["tsample1"], "sample2": TIMELINE["tsample2"]}
RIPPLE_PP = 0.03
EDGE_LEAD = 10e-9
MEASURES = """
.tran 2n {tstop} 0 {tmax}
.meas tran vout_sig find v(vout) at={tsample1}
.meas tran vout_ref find v(vout) at={tsample2}
"""


def flatten(path, seen=()):
    """The file with the project's .include lines read in, and the sequencer taken from the run folder."""
    lines = []
    for line in (ROOT / path).read_text().split("\n"):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and (ROOT / match[1]).is_file() and match[1] not in seen:
            lines.append(flatten(match[1], (*seen, path)))
        else:
            lines.append(line.replace(f"$ROOT/{SEQUENCER}", "./sequencer.vvp"))
    return "\n".join(lines)


def step_change_pct(clean, rippled):
    """Largest change of the step against the clean run, in percent of the clean step, as a magnitude."""
    if not rippled:
        raise ValueError("no rippled run")
    if clean == 0:
        raise ValueError("the clean step is zero")
    return max(abs(step - clean) / abs(clean) * 100 for step in rippled)


def run(folder, name, header, netlist, ripple, edge, extra=""):
    """One channel run in a folder of its own, returning the step in volts. extra, whole lines, goes in after the ripple setting."""
    folder = folder / name
    folder.mkdir(exist_ok=True)
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / SEQUENCER)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* kenit ripple run {name}\n.include {header}\n.include {netlist}\n{flatten('benches/channel.inc')}\n"
                    f".param rip={ripple} tedge={edge}\n{extra}{flatten('benches/accuracy.inc')}\n{MEASURES}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    values = dict(re.findall(r"(?m)^(vout_sig|vout_ref)\s*=\s*(\S+)", log))

    if done.returncode or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small", log) or len(values) != 2:
        raise RuntimeError(f"ripple run {name} failed; see {folder / (name + '.log')}")
    return float(values["vout_sig"]) - float(values["vout_ref"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # the five runs are independent, so they go side by side, one ngspice thread each
    runs = {"clean": (0, 0), **{name: (RIPPLE_PP, instant - EDGE_LEAD) for name, instant in TARGETS.items()}}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(run, folder, name, header, netlist, *setting) for name, setting in runs.items()}
        steps = {name: future.result() for name, future in futures.items()}

    clean = steps.pop("clean")
    for name, step in steps.items():
        print(f"ripple_{name}_pct = {abs(step - clean) / abs(clean) * 100:.6g}")
    print(f"step_clean_mv = {clean * 1000:.6g}")
    print(f"ripple_pct = {step_change_pct(clean, list(steps.values())):.6g}")


if __name__ == "__main__":
    sys.exit(main())
