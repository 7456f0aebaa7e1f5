"""The ripple figure: the largest change of the step against the clean run, as a magnitude."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from ripple_bench import step_change_pct  # noqa: E402


def test_known_change():
    assert step_change_pct(0.300, [0.303]) == pytest.approx(1.0)


def test_lower_step_counts_as_its_magnitude():
    assert step_change_pct(0.300, [0.276]) == pytest.approx(8.0)


@pytest.mark.parametrize("rippled", [[0.291, 0.306], [0.306, 0.291]])
def test_worst_of_unequal_changes_in_either_order(rippled):
    assert step_change_pct(0.300, rippled) == pytest.approx(3.0)


def test_negative_clean_step_keeps_the_scale():
    assert step_change_pct(-0.300, [-0.306]) == pytest.approx(2.0)


@pytest.mark.parametrize("clean, rippled", [(0.300, []), (0.0, [0.01])])
def test_missing_or_empty_input_fails(clean, rippled):
    with pytest.raises(ValueError):
        step_change_pct(clean, rippled)
