"""The window measures of the channel benches, run by ngspice on held outputs with known answers."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
import channel_timeline  # noqa: E402

# the channel benches' own timeline, read from the file that they include
TIMELINE = channel_timeline.read()


def held_output(sig_start, sig_end, ref_start, ref_end):
    """A PWL VOUT that holds each level around the instants that the measures sample."""
    t = TIMELINE
    points = [(0, sig_start), (t["tsig"], sig_start), (t["tsample1"] - 1e-6, sig_end), (t["trst2"] - 1e-6, sig_end),
              (t["trst2"] - 0.5e-6, ref_start), (t["trst2"], ref_start), (t["tsample2"] - 1e-6, ref_end), (t["tstop"], ref_end)]
    return " ".join(f"{time:.6e} {volts}" for time, volts in points)


def measure(tmp_path, source):
    params = " ".join(f"{name}={value}" for name, value in TIMELINE.items())
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* window measures\n.param {params}\n{source}\n"
                    f".include {ROOT}/benches/window_measures.inc\n.tran 10n {TIMELINE['tstop']}\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout):
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = None
    return found, done.stdout


def figures(tmp_path, *levels):
    found, log = measure(tmp_path, f"vout vout 0 pwl({held_output(*levels)})")
    assert all(found.get(name) is not None for name in ("step_mv", "residual_mv", "drift_mv")), log
    return found


def test_step_of_a_known_output(tmp_path):
    found = figures(tmp_path, 0.9, 1.2, 0.9, 0.9)
    assert found["step_mv"] == pytest.approx(300, abs=0.01)
    assert found["drift_mv"] == pytest.approx(300, abs=0.01)


def test_negative_residual_counts_as_its_magnitude(tmp_path):
    found = figures(tmp_path, 0.9, 0.9, 0.9, 0.91)
    assert found["step_mv"] == pytest.approx(-10, abs=0.01)
    assert found["residual_mv"] == pytest.approx(10, abs=0.01)


@pytest.mark.parametrize("sig_drift, ref_drift", [(0.05, -0.12), (-0.12, 0.05), (0.12, -0.05), (-0.05, 0.12)])
def test_drift_takes_the_larger_window_in_either_order(tmp_path, sig_drift, ref_drift):
    found = figures(tmp_path, 0.9, 0.9 + sig_drift, 0.9, 0.9 + ref_drift)
    assert found["drift_mv"] == pytest.approx(120, abs=0.01)


def test_missing_output_fails(tmp_path):
    found, _ = measure(tmp_path, "vother other 0 0.9")
    assert found.get("step_mv") is None
    assert found.get("residual_mv") is None
