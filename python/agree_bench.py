"""Agree bench: the model's parameters from block runs at one corner, and the model's 150 mV step against one
transistor channel run at 150 mV."""

import concurrent.futures
import os
import sys
from pathlib import Path

import agreement
import model_bench
from channel_run import run as run_channel
from spice_run import RUNS_AT_ONCE


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        channel = pool.submit(run_channel, folder, "chan", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], 0, 0)
        parameters = model_bench.block_parameters(pool, folder)
        transistor_step = channel.result()

    path = folder / "model_params.txt"
    model_bench.write_parameters(path, corner, parameters)
    # the model runs the 150 mV measurement alone
    model_step, = model_bench.model_steps(folder, path, model_bench.AMPLITUDES.index(0.15))

    print(f"model_step_mv = {model_step * 1000:.6g}")
    print(f"transistor_step_mv = {transistor_step * 1000:.6g}")
    model_bench.print_parameters(parameters)
    print(f"agree_pct = {agreement.percent(model_step, transistor_step):.6g}")


if __name__ == "__main__":
    sys.exit(main())
