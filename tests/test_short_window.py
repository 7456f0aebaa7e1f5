"""The agree bench's short-window run: its timeline and the model's step read from the sweep."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from agree_bench import short_settings  # noqa: E402
from model_bench import short_step  # noqa: E402

SHORT_LINE = "short code=10 ns=7500.0 echo=6000.0 amp=1.500000000e-01 step=6.234500000e-02\n"

# A timeline with unequal gaps, so that a sample moved by one window instead of two shows
TIMELINE = {"tstart": 11e-6, "tsig": 13e-6, "trst2": 47e-6, "tsample1": 45e-6, "tsample2": 79e-6, "tstop": 80e-6}


def test_short_step():
    assert short_step("step amp=0.15 sig=1 ref=0.9 step=0.1\n" + SHORT_LINE) == pytest.approx(0.062345)


def test_short_step_missing_fails():
    with pytest.raises(ValueError):
        short_step("step amp=0.15 sig=1 ref=0.9 step=0.1\n")


def test_short_step_repeated_fails():
    with pytest.raises(ValueError):
        short_step(SHORT_LINE * 2)


@pytest.mark.parametrize("wrong", [SHORT_LINE.replace("code=10", "code=01"), SHORT_LINE.replace("echo=6000.0", "echo=7500.0"),
                                   SHORT_LINE.replace("amp=1.5", "amp=1.0"), SHORT_LINE.replace("step=6.2345", "step=x")])
def test_short_step_garbled_fails(wrong):
    with pytest.raises(ValueError):
        short_step(wrong)


def test_short_timeline():
    lines = dict(line.split("=", 1) for line in short_settings(TIMELINE).replace(".param ", "").split("\n") if "=" in line
                 and " " not in line)
    assert float(lines["tsample1"][:-1]) == pytest.approx(22.5)
    assert float(lines["trst2"][:-1]) == pytest.approx(24.5)
    assert float(lines["tsample2"][:-1]) == pytest.approx(34.0)
    assert float(lines["tstop"][:-1]) == pytest.approx(35.0)
    assert ".param win=2 tburst=6u" in short_settings(TIMELINE)
