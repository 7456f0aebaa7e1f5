"""The double-injection loop gain of the stability bench, on a behavioural loop with a known answer."""

import cmath
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
import spice_run  # noqa: E402

DECK = ROOT / "tests" / "cases" / "known_loop.sp"


def run(tmp_path, text):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    log = spice_run.ngspice(tmp_path, "known_loop", text.replace("benches/loop_gain.inc", str(ROOT / "benches" / "loop_gain.inc")))
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}, log


def exact_margin():
    """Phase margin of a*ZL/(ro + ZL) with the deck's values, by bisection on |T| = 1."""
    values = dict(re.findall(r"(\w+)=(\S+)", re.search(r"(?m)^\.param (.*)$", DECK.read_text()).group(1)))
    scale = {"meg": 1e6, "k": 1e3, "m": 1e-3, "p": 1e-12}
    number = {}
    for name, text in values.items():
        digits, suffix = re.fullmatch(r"([\d.]+)([a-z]*)", text).groups()
        number[name] = float(digits) * scale.get(suffix, 1.0)

    def loop(frequency):
        s = 2j * math.pi * frequency
        gain = number["gm"] * number["r1"] / (1 + s * number["r1"] * number["c1"])
        load = number["rl"] / (1 + s * number["rl"] * number["cl"])
        return gain * load / (number["ro"] + load)

    low, high = 1e6, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low)))


def test_known_loop(tmp_path):
    found, log = run(tmp_path, DECK.read_text())
    assert found["loop_error"] < 1e-6, log
    assert abs(found["pm_known_deg"] - exact_margin()) < 0.02, log


def test_voltage_injection_alone_is_not_the_loop_gain(tmp_path):
    found, log = run(tmp_path, DECK.read_text())
    assert found["voltage_error"] > 0.1, log


def test_missing_current_source_fails(tmp_path):
    text = "\n".join(line for line in DECK.read_text().splitlines() if not line.startswith("iinj_known"))
    with pytest.raises(RuntimeError):
        run(tmp_path, text + "\n")
