"""The model sweep's full-scale step at each window length, and the names of its figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from model_bench import WINDOW_RUNS, window_figure, window_steps  # noqa: E402

# Steps that grow with the window and differ in every place, so a line read in the wrong order shows
SWEEP_LOG = """step amp=1.500000000e-01 sig=1.2e+00 ref=9.0e-01 step=2.949160000e-01
window code=00 ns=30000.0 amp=1.500000000e-01 step=2.949160000e-01
window code=01 ns=15000.0 amp=1.500000000e-01 step=1.476790000e-01
window code=10 ns=7500.0 amp=1.500000000e-01 step=8.728300000e-02
window code=11 ns=60000.0 amp=1.500000000e-01 step=5.801000000e-01
window code=11 ns=60000.0 amp=1.060000000e-01 step=2.936970000e-01
tb/model_sweep_tb.sv:96: $finish called at 2000000000 (1ps)
"""


def test_steps_in_order():
    assert window_steps(SWEEP_LOG) == [0.294916, 0.147679, 0.087283, 0.5801, 0.293697]


def test_figure_names():
    names = [window_figure(window, amplitude) for _, window, amplitude in WINDOW_RUNS]
    assert names == ["model_step_w30_mv", "model_step_w15_mv", "model_step_w7p5_mv", "model_step_w60_mv",
                     "model_step_w60_a106_mv"]


def test_missing_line_fails():
    log = "".join(line + "\n" for line in SWEEP_LOG.splitlines() if "code=10" not in line)
    with pytest.raises(ValueError):
        window_steps(log)


def test_no_window_lines_fails():
    with pytest.raises(ValueError):
        window_steps("step amp=0 sig=0 ref=0 step=0\n")


def test_repeated_line_fails():
    lines = SWEEP_LOG.splitlines()
    with pytest.raises(ValueError):
        window_steps("\n".join(lines[:3] + lines[2:]) + "\n")


@pytest.mark.parametrize("first, second", [("code=01", "code=10"), ("ns=15000.0", "ns=7500.0")])
def test_swapped_codes_fail(first, second):
    log = SWEEP_LOG.replace(first, "SWAP").replace(second, first).replace("SWAP", second)
    with pytest.raises(ValueError):
        window_steps(log)


def test_wrong_amplitude_fails():
    with pytest.raises(ValueError):
        window_steps(SWEEP_LOG.replace("amp=1.060000000e-01", "amp=1.500000000e-01"))


@pytest.mark.parametrize("step", ["step=", "step=nan", "step=0x1", "step=1.2.3"])
def test_garbled_step_fails(step):
    with pytest.raises(ValueError):
        window_steps(SWEEP_LOG.replace("step=8.728300000e-02", step))
