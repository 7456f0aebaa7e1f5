"""One run of the whole channel, as the chan bench has it, in a run folder of its own."""

import re
import subprocess
from pathlib import Path

ROOT = Path.cwd()
SEQUENCER = "build/rtl/sequencer.vvp"
MEASURES = """
.tran 2n {tstop} 0 {tmax}
.meas tran vout_sig find v(vout) at={tsample1}
.meas tran vout_ref find v(vout) at={tsample2}
"""


def flatten(path, seen=()):
    """The file with the project's .include lines read in, and the sequencer taken from the run folder."""
    lines = []
    for line in (ROOT / path).read_text().split("\n"):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and (ROOT / match[1]).is_file() and match[1] not in seen:
            lines.append(flatten(match[1], (*seen, path)))
        else:
            lines.append(line.replace(f"$ROOT/{SEQUENCER}", "./sequencer.vvp"))
    return "\n".join(lines)


def run(folder, name, header, netlist, ripple, edge):
    """One channel run, optionally with VDD ripple, returning the step in volts."""
    folder = folder / name
    folder.mkdir(exist_ok=True)
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / SEQUENCER)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* kenit channel run {name}\n.include {header}\n.include {netlist}\n{flatten('benches/channel.inc')}\n"
                    f".param rip={ripple} tedge={edge}\n{flatten('benches/accuracy.inc')}\n{MEASURES}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    values = dict(re.findall(r"(?m)^(vout_sig|vout_ref)\s*=\s*(\S+)", log))

    if done.returncode or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small", log) or len(values) != 2:
        raise RuntimeError(f"channel run {name} failed; see {folder / (name + '.log')}")
    return float(values["vout_sig"]) - float(values["vout_ref"])
