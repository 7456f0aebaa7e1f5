"""Sequencer bench: the self-checking bench around the model and the reset test, both in Icarus."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path.cwd()
RTL = ["rtl/sequencer.sv"]
MODEL = ["model/kenit_model.sv"]

# Hand-made test input, not the result of a simulation
PARAMETERS = "tests/cases/model_params_sample.txt"

BENCHES = {
    "seq_tb": {"sources": RTL + MODEL + ["tb/seq_tb.sv"], "plusargs": [f"+kenit_params={ROOT / PARAMETERS}"],
               "figure": "failures"},
    "seq_reset_tb": {"sources": RTL + ["tb/seq_reset_tb.sv"], "plusargs": [], "figure": "reset_unknowns"},
}


def read_figure(log, name):
    """The count printed as exactly 'name = N' on a line of its own; a missing, repeated or garbled line fails."""
    lines = [line.strip() for line in log.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if len(lines) != 1:
        raise ValueError(f"expected one '{name} = N' line, found {len(lines)}")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise ValueError(f"unreadable figure line: {lines[0]!r}")
    return int(match[1])


def run_bench(folder, name, bench):
    """Compile and run one bench in the folder, keeping both logs there, and return its figure."""
    program = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), *[str(ROOT / source) for source in bench["sources"]]],
                              capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode:
        raise RuntimeError(f"{name} did not compile; see {folder / (name + '.compile.log')}")

    done = subprocess.run(["vvp", "-n", program.name, *bench["plusargs"]], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?m)^(FATAL|ERROR|VVP ERROR)", log):
        raise RuntimeError(f"{name} failed to run; see {folder / (name + '.log')}")
    if "$finish called" not in log:
        raise RuntimeError(f"{name} stopped before its $finish; see {folder / (name + '.log')}")
    return read_figure(log, bench["figure"])


def run_benches(folder, run=run_bench):
    """Every bench's figure, and the errors of those that failed. A failed bench stops none of the others, and its
    error fails the command."""
    figures, errors = {}, []
    for name, bench in BENCHES.items():
        try:
            figures[bench["figure"]] = run(folder, name, bench)
        except (RuntimeError, ValueError) as error:
            errors.append(str(error))
    return figures, errors


def main():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = Path(tempfile.mkdtemp(prefix="kenit_seq_"))

    figures, errors = run_benches(folder)
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    for error in errors:
        print(f"seq bench: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
