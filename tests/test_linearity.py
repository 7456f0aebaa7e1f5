"""The linearity measure: worst deviation from a square law fitted through the origin, in % of full scale."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from linearity import fit  # noqa: E402

AMPLITUDES = [0, 0.05, 0.075, 0.1, 0.125, 0.15]
GAIN = 300 / 0.15**2  # mV per V^2, so the full-scale step is 300 mV


def square_law(gain=GAIN):
    return [gain * amplitude**2 for amplitude in AMPLITUDES]


def planted(deviations):
    """Square-law steps with deviations in mV added at given amplitudes."""
    return [step + deviations.get(amplitude, 0) for amplitude, step in zip(AMPLITUDES, square_law())]


def test_exact_square_law_gives_zero():
    gain, worst = fit(AMPLITUDES, square_law())
    assert gain == pytest.approx(GAIN)
    assert worst == pytest.approx(0, abs=1e-9)


def test_offset_at_zero_amplitude_gives_its_value():
    # the zero-amplitude point has no weight in the fit, so the gain stays
    gain, worst = fit(AMPLITUDES, planted({0: 0.3}))
    assert gain == pytest.approx(GAIN)
    assert worst == pytest.approx(0.1)


def test_planted_deviation_gives_its_value():
    # +1.2 mV at 50 mV and -0.3 mV at 100 mV leave the least-squares gain unchanged
    gain, worst = fit(AMPLITUDES, planted({0.05: 1.2, 0.1: -0.3}))
    assert gain == pytest.approx(GAIN)
    assert worst == pytest.approx(0.4)


@pytest.mark.parametrize("offset, expected", [(-0.6, 0.4), (1.5, 0.5), (-1.5, 0.5)])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_unequal_deviations_in_either_order(offset, expected, reverse):
    amplitudes, steps = AMPLITUDES, planted({0: offset, 0.05: 1.2, 0.1: -0.3})
    if reverse:
        amplitudes, steps = amplitudes[::-1], steps[::-1]
    assert fit(amplitudes, steps)[1] == pytest.approx(expected)


def test_negative_deviation_counts_as_its_magnitude():
    assert fit(AMPLITUDES, planted({0.05: -1.2, 0.1: 0.3}))[1] == pytest.approx(0.4)


def test_doubled_step_gives_a_large_deviation():
    steps = square_law()
    steps[-1] *= 2
    assert fit(AMPLITUDES, steps)[1] > 10


def test_doubled_gain_is_not_a_linearity_error():
    gain, worst = fit(AMPLITUDES, square_law(2 * GAIN))
    assert gain == pytest.approx(2 * GAIN)
    assert worst == pytest.approx(0, abs=1e-9)


def test_one_swapped_sign_gives_a_large_deviation():
    steps = square_law()
    steps[3] = -steps[3]
    assert fit(AMPLITUDES, steps)[1] > 10


def test_swapped_sign_throughout_fails():
    with pytest.raises(ValueError, match="not positive"):
        fit(AMPLITUDES, [-step for step in square_law()])


@pytest.mark.parametrize("amplitudes", [AMPLITUDES[::-1], [0, 0.05, 0.075, 0.125, 0.1, 0.15]])
def test_swapped_amplitudes_give_a_large_deviation(amplitudes):
    assert fit(amplitudes, square_law())[1] > 10


def test_amplitudes_in_millivolts_fail():
    with pytest.raises(ValueError, match="full scale"):
        fit([amplitude * 1000 for amplitude in AMPLITUDES], square_law())


@pytest.mark.parametrize("amplitudes, steps, message", [
    (None, [1.0], "no amplitudes"),
    (AMPLITUDES, None, "no steps"),
    ([], [], "no amplitudes"),
    (AMPLITUDES, [], "no steps"),
    (AMPLITUDES, square_law()[:-1], "6 amplitudes but 5 steps"),
    (AMPLITUDES, square_law()[:-1] + [math.nan], "not finite"),
    (AMPLITUDES[:-1] + [math.nan], square_law(), "not finite"),
    (AMPLITUDES, square_law()[:-1] + [math.inf], "not finite"),
    (AMPLITUDES, square_law()[:-1] + ["300"], "not a number"),
    (AMPLITUDES[:-1] + [None], square_law(), "not a number"),
    (AMPLITUDES[:-1] + [True], square_law(), "not a number"),
    (0.15, 300.0, "sequence"),
    ([0, 0], [0.1, 0.2], "every amplitude is zero"),
    ([-0.15, 0.15], [300, 300], "negative"),
])
def test_bad_input_fails_with_a_message(amplitudes, steps, message):
    with pytest.raises(ValueError, match=message):
        fit(amplitudes, steps)
