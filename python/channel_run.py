"""One run of the whole channel, as the chan bench has it, in a run folder of its own."""

import re
from pathlib import Path

from spice_run import ngspice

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


def run(folder, name, header, netlist, ripple, edge, extra="", accuracy="benches/accuracy.inc"):
    """One channel run, optionally with VDD ripple, returning the step in volts. extra, whole lines, goes in after the ripple
    setting, and accuracy names the include with the simulator's settings."""
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / SEQUENCER)
    log = ngspice(folder, name, f"* kenit channel run {name}\n.include {header}\n.include {netlist}\n{flatten('benches/channel.inc')}\n"
                  f".param rip={ripple} tedge={edge}\n{extra}{flatten(accuracy)}\n{MEASURES}\n.end\n")
    values = dict(re.findall(r"(?m)^(vout_sig|vout_ref)\s*=\s*(\S+)", log))
    if len(values) != 2:
        raise RuntimeError(f"channel run {name} printed no step; see {folder / (name + '.log')}")
    return float(values["vout_sig"]) - float(values["vout_ref"])
