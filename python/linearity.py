"""Linearity of the step against a square law fitted through the origin."""

import math
import numbers

FULL_SCALE = 0.15  # V, the largest burst amplitude of the specification


def _values(name, values):
    if values is None:
        raise ValueError(f"no {name} given")
    try:
        values = list(values)
    except TypeError:
        raise ValueError(f"{name} must be a sequence of numbers") from None
    if not values:
        raise ValueError(f"no {name} given")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"{name} holds {value!r}, which is not a number")
        if not math.isfinite(value):
            raise ValueError(f"{name} holds {value}, which is not finite")
    return [float(value) for value in values]


def fit(amplitudes, steps, full_scale=FULL_SCALE):
    """Fit step = k*A^2 through the origin by least squares.

    Returns k and the worst |step - k*A^2| in percent of the fitted full-scale step k*full_scale^2, as a
    magnitude. Amplitudes are in volts, steps in any unit (k carries it).
    """
    amplitudes = _values("amplitudes", amplitudes)
    steps = _values("steps", steps)
    if len(amplitudes) != len(steps):
        raise ValueError(f"{len(amplitudes)} amplitudes but {len(steps)} steps")
    if any(amplitude < 0 for amplitude in amplitudes):
        raise ValueError("an amplitude is negative")

    # A list in mV would fit as well as one in volts and scale the full-scale step by 1e-6
    if max(amplitudes) > full_scale * (1 + 1e-9):
        raise ValueError(f"an amplitude of {max(amplitudes)} is above the full scale of {full_scale} V")

    squares = [amplitude * amplitude for amplitude in amplitudes]
    weight = sum(square * square for square in squares)
    if weight == 0:
        raise ValueError("every amplitude is zero, so there is nothing to fit")
    gain = sum(square * step for square, step in zip(squares, steps)) / weight

    # A step of the wrong sign throughout fits exactly with a negative gain
    if gain <= 0:
        raise ValueError(f"the fitted gain {gain:.6g} is not positive")
    full_step = gain * full_scale * full_scale
    worst = max(abs(step - gain * square) for square, step in zip(squares, steps))
    return gain, worst / full_step * 100
