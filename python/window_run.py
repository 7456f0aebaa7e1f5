"""The window records' zero-input or headroom bench at a given window length, at one corner."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import channel_timeline
from channel_run import flatten
from spice_run import ngspice

ROOT = Path.cwd()

# WIN 11 window length (us): the sequencer build that gives it
SEQUENCERS = {60: "build/rtl/sequencer.vvp", 45: "build/rtl/sequencer_45us.vvp"}
FIGURES = {
    "zero": ("residual_mv", "drift_mv", "drift_sig_mv", "drift_ref_mv", "null_error_na", "vint_margin_mv", "sink_margin_mv"),
    "headroom": ("rise_mv", "vint_margin_mv", "mirror_margin_mv", "pcas_margin_mv", "sink_margin_mv",
                 "isink_end", "sink_mid_end"),
}


def full_scale(window_us):
    """Burst amplitude that takes in the energy of 150 mV bursts in 30 us."""
    return 0.15 * math.sqrt(30 / window_us)


def deck(bench, window_us, header, netlist):
    """The window bench flattened, with the timeline, window code and burst span of the window length."""
    moved = channel_timeline.moved(channel_timeline.read(), window_us * 1e-6)
    # Each .param here comes after the bench's own and overrides it, as in window_long.inc.
    lines = [f".param {name}={value * 1e6:.4f}u" for name, value in moved.items()]
    lines.append(f".param win=3 tburst={window_us:g}u")
    if bench == "headroom":
        lines.append(f".param amp={full_scale(window_us):.6g}")
    # The included benches each end in .end, which would end the flattened deck before the lines above.
    body = re.sub(r"(?m)^\.end\s*$", "", flatten(f"benches/window_{bench}.sp"))
    return (f"* kenit window_{bench} at {window_us:g} us\n.include {header}\n.include {netlist}\n{body}\n"
            + "\n".join(lines) + "\n.end\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("window_us", type=int, choices=sorted(SEQUENCERS))
    args = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    name = f"window_{args.bench}"
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / SEQUENCERS[args.window_us])
    log = ngspice(folder, name, deck(args.bench, args.window_us, header, netlist))

    values = dict(re.findall(rf"(?m)^({'|'.join(FIGURES[args.bench])})\s*=\s*(\S+)", log))
    missing = [figure for figure in FIGURES[args.bench] if figure not in values]
    if missing:
        raise RuntimeError(f"{name} printed no {', '.join(missing)}; see {folder / (name + '.log')}")
    print(f"window_us = {args.window_us}")
    if args.bench == "headroom":
        print(f"amplitude_mv = {full_scale(args.window_us) * 1000:.6g}")
    for figure in FIGURES[args.bench]:
        print(f"{figure} = {values[figure]}")


if __name__ == "__main__":
    sys.exit(main())
