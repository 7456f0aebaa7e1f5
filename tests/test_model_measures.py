"""The model bench's quartic term and zero-input step, and the agree bench's agreement."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
import agreement  # noqa: E402
import model_bench  # noqa: E402
from model_bench import AMPLITUDES, DIFFERENTIAL  # noqa: E402

K = 50e-6
K_TABLE = 40e-6
ORIGIN = 2e-6
AMPLITUDE = 0.15


def square_row(curvature=K_TABLE):
    return [ORIGIN + curvature * vd * vd for vd in DIFFERENTIAL]


def mean_current(quartic, amplitude=AMPLITUDE):
    return K * amplitude**2 / 2 + quartic * 3 * amplitude**4 / 8


# QUARTIC TERM
def test_square_row_reads_back_between_points():
    row = square_row()
    for vd in (-0.1625, -0.03, 0.0, 0.0125, 0.14):
        assert model_bench.squarer_row(row, vd) == pytest.approx(ORIGIN + K_TABLE * vd * vd, rel=1e-12)


@pytest.mark.parametrize("planted", [3e-4, -3e-4, 1.2e-3])
def test_quartic_gives_the_planted_term(planted):
    found = model_bench.quartic(K, K_TABLE, square_row(), AMPLITUDE, mean_current(planted))
    assert found == pytest.approx(planted, rel=1e-6)


def test_quartic_is_zero_when_the_row_already_matches():
    assert model_bench.quartic(K, K_TABLE, square_row(), AMPLITUDE, mean_current(0.0)) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("arguments", [
    (K, K_TABLE, square_row(), AMPLITUDE, math.nan),
    (K, K_TABLE, square_row(), AMPLITUDE, None),
    (K, 0.0, square_row(), AMPLITUDE, mean_current(0.0)),
    (-K, K_TABLE, square_row(), AMPLITUDE, mean_current(0.0)),
    (K, K_TABLE, square_row()[:-1], AMPLITUDE, mean_current(0.0)),
    (K, K_TABLE, square_row(), 0.0, mean_current(0.0)),
])
def test_quartic_refuses_bad_input(arguments):
    with pytest.raises(ValueError):
        model_bench.quartic(*arguments)


# ZERO-INPUT STEP
GAIN = 0.3 / 0.15**2


def test_zero_step_is_added_before_the_fit():
    # the model's steps lack the channel's +0.6 mV, so adding it gives an exact square law
    steps = [GAIN * amplitude**2 - 0.0006 for amplitude in AMPLITUDES]
    assert model_bench.linearity_with_zero_step(AMPLITUDES, steps, 0.0006) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("zero_step", [0.0006, -0.0006])
def test_zero_step_gives_its_known_share(zero_step):
    steps = [GAIN * amplitude**2 for amplitude in AMPLITUDES]
    squares = [amplitude**2 for amplitude in AMPLITUDES]
    gain = GAIN + zero_step * sum(squares) / sum(square**2 for square in squares)
    worst = max(abs(zero_step + GAIN * square - gain * square) for square in squares)
    expected = worst / (gain * 0.15**2) * 100
    assert model_bench.linearity_with_zero_step(AMPLITUDES, steps, zero_step) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.2, rel=0.05)


@pytest.mark.parametrize("zero_step", [math.nan, None, "0.0006"])
def test_zero_step_must_be_a_number(zero_step):
    with pytest.raises(ValueError):
        model_bench.linearity_with_zero_step(AMPLITUDES, [GAIN * amplitude**2 for amplitude in AMPLITUDES], zero_step)


# AGREEMENT
@pytest.mark.parametrize("model, transistor, expected", [(0.303, 0.300, 1.0), (0.297, 0.300, 1.0), (0.600, 0.300, 100.0)])
def test_agreement_known_answers(model, transistor, expected):
    assert agreement.percent(model, transistor) == pytest.approx(expected)


@pytest.mark.parametrize("model, transistor", [(0.3, 0.0), (0.3, -0.3), (0.3, math.nan), (None, 0.3), (math.inf, 0.3)])
def test_agreement_refuses_bad_steps(model, transistor):
    with pytest.raises(ValueError):
        agreement.percent(model, transistor)
