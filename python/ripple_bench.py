"""Ripple bench: the 150 mV step without VDD ripple, and with a ripple edge 10 ns before each sampled instant.

ngspice can't restart the Icarus co-simulation within one deck, so each run is a deck of its own.
"""

import concurrent.futures
import os
import sys
from pathlib import Path

import channel_timeline
from channel_run import run
from spice_run import RUNS_AT_ONCE

# Instants that freeze a ripple error: the RST1 and RST2 releases (the starts of the windows) and
# the two ADC samples, read from the benches' own timeline
TIMELINE = channel_timeline.read()
TARGETS = {"rst1": TIMELINE["tsig"], "rst2": TIMELINE["trst2"],
           "sample1": TIMELINE["tsample1"], "sample2": TIMELINE["tsample2"]}
RIPPLE_PP = 0.03
EDGE_LEAD = 10e-9


def step_change_pct(clean, rippled):
    """Largest change of the step against the clean run, in percent of the clean step, as a magnitude."""
    if not rippled:
        raise ValueError("no rippled run")
    if clean == 0:
        raise ValueError("the clean step is zero")
    return max(abs(step - clean) / abs(clean) * 100 for step in rippled)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    runs = {"clean": (0, 0), **{name: (RIPPLE_PP, instant - EDGE_LEAD) for name, instant in TARGETS.items()}}
    with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = {name: pool.submit(run, folder, name, header, netlist, *setting) for name, setting in runs.items()}
        steps = {name: future.result() for name, future in futures.items()}

    clean = steps.pop("clean")
    for name, step in steps.items():
        print(f"ripple_{name}_pct = {abs(step - clean) / abs(clean) * 100:.6g}")
    print(f"step_clean_mv = {clean * 1000:.6g}")
    print(f"ripple_pct = {step_change_pct(clean, list(steps.values())):.6g}")


if __name__ == "__main__":
    sys.exit(main())
