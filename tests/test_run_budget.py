"""The run-time budget: ngspice's counts gathered by bench, in chan-equivalents."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
import run_budget  # noqa: E402


def log(path, cpu, iterations):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"step_mv = 1\nTotal analysis time (seconds) = {cpu}\nAccepted timepoints = 10\n"
                    f"Transient iterations = {iterations}\n")
    return path


def test_benches_in_chan_equivalents(tmp_path, capsys):
    reference = log(tmp_path / "spec/chan/tt/run.log", 100, 2000)
    log(tmp_path / "spec/zero/tt/run.log", 40, 500)
    log(tmp_path / "spec/zero/ff_cold/run.log", 60, 1500)
    log(tmp_path / "faults/one/run.log", 10, 4000)
    assert run_budget.main([str(tmp_path), "--reference", str(reference)]) == 0
    table = capsys.readouterr().out
    assert "| spec | zero | 2 | 2 | 1.0 | 100 |" in table
    assert "| spec | chan | 1 | 1 | 1.0 | 100 |" in table
    assert "| faults | faults | 1 | 1 | 2.0 | 10 |" in table
    assert "| all | | 4 | | 4.0 | 210 |" in table


def test_no_logs_fail(tmp_path):
    reference = tmp_path / "chan.log"
    reference.write_text("Transient iterations = 10\n")
    assert run_budget.main([str(tmp_path / "empty"), "--reference", str(reference)]) == 1


def test_log_with_two_analyses_fails(tmp_path):
    reference = log(tmp_path / "spec/chan/tt/run.log", 100, 2000)
    path = log(tmp_path / "spec/zero/tt/run.log", 40, 500)
    path.write_text(path.read_text() * 2)
    assert run_budget.main([str(tmp_path), "--reference", str(reference)]) == 1


def test_reference_without_counts_fails(tmp_path):
    log(tmp_path / "spec/zero/tt/run.log", 40, 500)
    reference = tmp_path / "chan.log"
    reference.write_text("Total analysis time (seconds) = 1\n")
    assert run_budget.main([str(tmp_path), "--reference", str(reference)]) == 1
