"""The ripple bench's clean and rippled runs with both windows shortened by WIN, at one corner."""

import concurrent.futures
import os
import sys
from pathlib import Path

import channel_timeline
import ripple_bench
from channel_run import run
from spice_run import RUNS_AT_ONCE

# WIN code: window length, and the span of whole bursts that it takes in
CODES = {1: (15e-6, 15e-6), 2: (7.5e-6, 6e-6)}


def settings(code, timeline):
    """The moved instants, and the deck lines that set them with WIN and the burst span."""
    window, span = CODES[code]
    moved = channel_timeline.moved(timeline, window)
    lines = "".join(f".param {name}={value * 1e6:.4f}u\n" for name, value in moved.items())
    return moved, lines + f".param win={code} tburst={span * 1e6:g}u\n"


def main(code):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    timeline = channel_timeline.read()
    moved, extra = settings(code, timeline)

    targets = {"rst1": timeline["tsig"], "rst2": moved["trst2"], "sample1": moved["tsample1"], "sample2": moved["tsample2"]}
    runs = {"clean": (0, 0), **{name: (ripple_bench.RIPPLE_PP, instant - ripple_bench.EDGE_LEAD)
                                for name, instant in targets.items()}}
    with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = {name: pool.submit(run, folder, name, header, netlist, *setting, extra) for name, setting in runs.items()}
        steps = {name: future.result() for name, future in futures.items()}

    clean = steps.pop("clean")
    for name, step in steps.items():
        print(f"ripple_{name}_pct = {(step - clean) / abs(clean) * 100:.6g}")
    print(f"step_clean_mv = {clean * 1000:.6g}")
    print(f"ripple_pct = {ripple_bench.step_change_pct(clean, list(steps.values())):.6g}")


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1])))
