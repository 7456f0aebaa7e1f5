"""Agreement of the model with the transistor channel on one step."""

import math
import numbers


def percent(model_step, transistor_step):
    """|model - transistor| in percent of the transistor step, which must be positive."""
    for name, value in (("model step", model_step), ("transistor step", transistor_step)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"the {name} is {value!r}, not a finite number")
    if transistor_step <= 0:
        raise ValueError(f"the transistor step {transistor_step:.6g} V is not positive")
    return abs(model_step - transistor_step) / transistor_step * 100
