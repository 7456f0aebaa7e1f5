"""Agree bench: the model's parameters from block runs at one corner, and the model's 150 mV step against one
transistor channel run at 150 mV, and at three corners also two 150 mV bursts in the 7.5 us window."""

import concurrent.futures
import os
import sys
from pathlib import Path

import agreement
import channel_timeline
import model_bench
from channel_run import run as run_channel
from spice_run import RUNS_AT_ONCE

# The short-window row's corners: tt, and the ends of K's spread. The other corners are a recorded make target.
SHORT_CORNERS = ("tt", "ff_cold", "ss_hot")
SHORT_WINDOW = 7.5e-6


def short_settings(timeline=None):
    """Deck lines for WIN 10 with two bursts, the channel's timeline moved to the 7.5 us windows."""
    moved = channel_timeline.moved(timeline or channel_timeline.read(), SHORT_WINDOW)
    return "".join(f".param {name}={value * 1e6:.4f}u\n" for name, value in moved.items()) + ".param win=2 tburst=6u\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    short = corner in SHORT_CORNERS

    with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        channel = pool.submit(run_channel, folder, "chan", header, netlist, 0, 0)
        channel_short = pool.submit(run_channel, folder, "chan_short", header, netlist, 0, 0, short_settings()) if short else None
        parameters = model_bench.block_parameters(pool, folder)
        transistor_step = channel.result()
        transistor_short = channel_short.result() if short else None

    path = folder / "model_params.txt"
    model_bench.write_parameters(path, corner, parameters)
    # the model runs the 150 mV measurement alone, and the short one after it
    if short:
        (model_step,), model_short = model_bench.model_steps(folder, path, model_bench.AMPLITUDES.index(0.15), short=True)
    else:
        model_step, = model_bench.model_steps(folder, path, model_bench.AMPLITUDES.index(0.15))

    print(f"model_step_mv = {model_step * 1000:.6g}")
    print(f"transistor_step_mv = {transistor_step * 1000:.6g}")
    model_bench.print_parameters(parameters)
    print(f"agree_pct = {agreement.percent(model_step, transistor_step):.6g}")
    if short:
        print(f"model_short_mv = {model_short * 1000:.6g}")
        print(f"transistor_short_mv = {transistor_short * 1000:.6g}")
        print(f"agree_short_pct = {agreement.percent(model_short, transistor_short):.6g}")


if __name__ == "__main__":
    sys.exit(main())
