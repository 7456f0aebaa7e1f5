"""The channel benches' timeline, read from benches/channel.inc."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NAMES = ("tstart", "tsig", "trst2", "tsample1", "tsample2", "tstop")


def read():
    """Each instant of the timeline in seconds; fails when one is missing."""
    text = (ROOT / "benches" / "channel.inc").read_text()
    found = {name: float(value) * 1e-6 for name, value in re.findall(r"(?m)^\.param (\w+)=([0-9.]+)u$", text)}
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"benches/channel.inc gives no {', '.join(missing)}")
    return {name: found[name] for name in NAMES}


def moved(timeline, window, full=30e-6):
    """The instants after the signal window that a window of the given length moves: each window shorter than
    the full one brings RST2 and the first sample forward by the difference, and the second sample and the stop
    by twice that."""
    cut = full - window
    return {"trst2": timeline["trst2"] - cut, "tsample1": timeline["tsample1"] - cut,
            "tsample2": timeline["tsample2"] - 2 * cut, "tstop": timeline["tstop"] - 2 * cut}
