"""Figure lines of the sequencer bench: a count on a line of its own, or the bench fails."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from seq_bench import read_figure, run_benches  # noqa: E402

BENCH_LOG = """lane 10 MHz: step 0.358925 V at 150 mV (closed form 0.295790 V), 0.000e+00 V at zero input
failures = 0
tb/seq_tb.sv:487: $finish called at 240200000 (1ps)
"""


def test_zero_failures():
    assert read_figure(BENCH_LOG, "failures") == 0


def test_positive_count_is_a_figure():
    log = "FAIL 10 MHz: null_sink closed outside RST1, at clock 12 of RST2 (a change)\nfailures = 24\n"
    assert read_figure(log, "failures") == 24


def test_reset_unknowns():
    assert read_figure("reset_unknowns = 3\n$finish called\n", "reset_unknowns") == 3


def test_one_figure_does_not_read_the_other():
    log = "failures = 2\nreset_unknowns = 0\n"
    assert read_figure(log, "reset_unknowns") == 0
    assert read_figure(log, "failures") == 2


@pytest.mark.parametrize("log", ["", "lane 10 MHz: step 0.3 V\n$finish called\n", "reset_unknowns = 0\n"])
def test_missing_line_fails(log):
    with pytest.raises(ValueError):
        read_figure(log, "failures")


@pytest.mark.parametrize("line", ["failures = x", "failures = 1.5", "failures = -1", "failures =", "failures = 3 4",
                                  "failures = 0x10"])
def test_garbled_number_fails(line):
    with pytest.raises(ValueError):
        read_figure(line + "\n", "failures")


def test_repeated_line_fails():
    with pytest.raises(ValueError):
        read_figure("failures = 0\nfailures = 0\n", "failures")


# EVERY BENCH RUNS
def test_failed_bench_keeps_the_other_figure():
    def run(folder, name, bench):
        if name == "seq_reset_tb":
            raise RuntimeError("seq_reset_tb failed to run")
        return 7

    figures, errors = run_benches(None, run)
    assert figures == {"failures": 7}
    assert errors == ["seq_reset_tb failed to run"]


def test_both_benches_fail():
    def run(folder, name, bench):
        raise ValueError(f"expected one '{bench['figure']} = N' line, found 0")

    figures, errors = run_benches(None, run)
    assert figures == {}
    assert len(errors) == 2


def test_both_figures_read():
    figures, errors = run_benches(None, lambda folder, name, bench: 0 if name == "seq_tb" else 3)
    assert figures == {"failures": 0, "reset_unknowns": 3}
    assert errors == []
