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


# KNOWN ANSWERS
# Both are on the square law of this file, 300 mV at 150 mV. A deviation d at one amplitude moves the
# least-squares gain by d*A^2/sum(A^4), which sets the worst deviation and the full-scale step by hand.
SWEEP = [0.01 * index for index in range(16)]


def test_full_sweep_known_answer():
    # 0 to 150 mV in 10 mV steps, sum(A^4) = 178312 (10 mV)^4, +3.0 mV at 150 mV
    share = 15**4 / 178312
    expected = 3.0 * (1 - share) / (300 + 3.0 * share) * 100
    steps = [GAIN * amplitude**2 for amplitude in SWEEP]
    steps[-1] += 3.0
    assert expected == pytest.approx(0.714060, abs=1e-6)
    assert fit(SWEEP, steps)[1] == pytest.approx(expected, rel=1e-9)


def test_short_sweep_known_answer():
    # 0, 50 and 100 mV, sum(A^4) = 17 (50 mV)^4, +1.2 mV at 50 mV: 1.2*16/17 mV off at 50 mV against a
    # full-scale step of 300 + 1.2*9/17 mV, so the reference is not the 100 mV step
    amplitudes = [0, 0.05, 0.1]
    steps = [GAIN * amplitude**2 for amplitude in amplitudes]
    steps[1] += 1.2
    expected = 1.2 * 16 / 17 / (300 + 1.2 * 9 / 17) * 100
    assert expected == pytest.approx(0.375675, abs=1e-6)
    assert fit(amplitudes, steps)[1] == pytest.approx(expected, rel=1e-9)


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
