"""Model against transistors on two 150 mV bursts in the 7.5 us window, at a corner that CI's agree bench leaves out."""

import concurrent.futures
import os
import sys
from pathlib import Path

import agreement
import model_bench
from agree_bench import short_settings
from channel_run import run as run_channel
from spice_run import RUNS_AT_ONCE


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        channel_short = pool.submit(run_channel, folder, "chan_short", header, netlist, 0, 0, short_settings())
        parameters = model_bench.block_parameters(pool, folder)
        transistor_short = channel_short.result()

    path = folder / "model_params.txt"
    model_bench.write_parameters(path, corner, parameters)
    _, model_short = model_bench.model_steps(folder, path, model_bench.AMPLITUDES.index(0.15), short=True)

    print(f"model_short_mv = {model_short * 1000:.6g}")
    print(f"transistor_short_mv = {transistor_short * 1000:.6g}")
    print(f"agree_short_pct = {agreement.percent(model_short, transistor_short):.6g}")


if __name__ == "__main__":
    sys.exit(main())
