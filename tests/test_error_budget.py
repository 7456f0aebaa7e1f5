"""The error budget's ideal step, parameter variants and shares."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
import error_budget  # noqa: E402
from model_bench import AMPLITUDES  # noqa: E402

SAMPLE = Path(__file__).resolve().parent / "cases" / "model_params_sample.txt"


def numeric_burst_integral(amplitude, points=300000):
    step = error_budget.BURST / points
    total = 0.0
    for index in range(points + 1):
        time = index * step
        value = amplitude * math.exp(-error_budget.ALPHA * time) * math.sin(2 * math.pi * error_budget.FREQUENCY * time)
        total += value * value * (0.5 if index in (0, points) else 1.0)
    return error_budget.BURSTS * total * step


# IDEAL STEP
def test_burst_integral_matches_the_channel_budget():
    assert error_budget.burst_integral(0.15) == pytest.approx(5.60e-8, rel=2e-3)
    assert error_budget.burst_integral(0.15) == pytest.approx(numeric_burst_integral(0.15), rel=1e-6)
    assert error_budget.burst_integral(0.075) == pytest.approx(error_budget.burst_integral(0.15) / 4)


def test_ideal_step_uses_the_mean_gain_squared():
    parameters = {"k": 50e-6, "gain_pos": 0.9, "gain_neg": 1.1, "cout": 10e-12}
    expected = 50e-6 * 1.0 * error_budget.burst_integral() / 10e-12
    assert error_budget.ideal_step(parameters) == pytest.approx(expected)


# VARIANTS
def test_square_law_keeps_each_row_at_the_origin():
    parameters = error_budget.read_parameters(SAMPLE)
    parameters["squarer"]["table"][1][0] += 1e-7
    changed = error_budget.square_law(parameters)["squarer"]
    centre = changed["vd"].index(0.0)
    for row, original in zip(changed["table"], parameters["squarer"]["table"]):
        assert row[centre] == original[centre]
        for vd, value in zip(changed["vd"], row):
            assert value - row[centre] == pytest.approx(parameters["k_table"] * vd * vd)


def test_residual_line_of_a_straight_table():
    parameters = error_budget.read_parameters(SAMPLE)
    parameters["vcm"] = 0.91
    parameters["residual"] = [(0.6 + 0.05 * index, 2e-9 - 30e-9 * (0.05 * index - 0.3)) for index in range(14)]
    current, slope = error_budget.residual_line(parameters)
    assert slope == pytest.approx(-30e-9)
    assert current == pytest.approx(2e-9 - 30e-9 * 0.01)
    line = error_budget.linear_residual(parameters)["residual"]
    for (voltage, value), (_, original) in zip(line, parameters["residual"]):
        assert value == pytest.approx(original, abs=1e-15)


def test_ideal_takes_every_effect_out_but_one():
    parameters = error_budget.read_parameters(SAMPLE)
    every = error_budget.ideal(parameters)
    assert every["gain_pos"] == every["gain_neg"] == pytest.approx(0.9925)
    assert all(current == 0.0 for _, current in every["residual"])
    assert every["follower"] == [(0.0, 0.0), (2.0, 2.0)]
    assert every["quartic"] == 0.0
    assert all(ratio == 1.0 for _, ratio in every["k_node"])
    kept = error_budget.ideal(parameters, "splitter")
    assert (kept["gain_pos"], kept["gain_neg"]) == (0.995, 0.990)
    assert all(current == 0.0 for _, current in kept["residual"])


def test_written_file_reads_back(tmp_path):
    parameters = error_budget.read_parameters(SAMPLE)
    path = tmp_path / "model_params.txt"
    error_budget.write_parameters(path, parameters)
    again = error_budget.read_parameters(path)
    assert again["squarer"] == parameters["squarer"]
    assert again["residual"] == pytest.approx(parameters["residual"])
    assert again["k"] == parameters["k"]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("k_table", "k_tabel"),
    lambda text: text.replace("cout 1.0e-11\n", ""),
    lambda text: text.replace("0.995", "0.99.5"),
    lambda text: text.rsplit("\n", 3)[0],
    lambda text: text + "gain_pos 1.0\n",
    lambda text: "",
])
def test_garbled_file_fails(tmp_path, change):
    path = tmp_path / "model_params.txt"
    path.write_text(change(SAMPLE.read_text()))
    with pytest.raises(error_budget.ParameterError):
        error_budget.read_parameters(path)


# SHARES
def test_shares_and_what_is_left():
    steps = {"baseline": 0.290, "no_residual": 0.305, "linear_residual": 0.291, "square_law": 0.289,
             "mean_gains": 0.2899, "unity_follower": 0.2901, "flat_k_node": 0.2903, "ideal": 0.3051}
    shares, remainder, together = error_budget.budget_shares(steps, 0.3050)
    assert shares["residual_slope"] == pytest.approx(-0.014)
    assert shares["residual_bend"] == pytest.approx(-0.001)
    assert shares["squarer"] == pytest.approx(0.001)
    assert shares["splitter"] == pytest.approx(0.0001)
    assert shares["follower"] == pytest.approx(-0.0001)
    assert shares["k_node"] == pytest.approx(-0.0003)
    assert remainder == pytest.approx(0.0001)
    assert sum(shares.values()) + together == pytest.approx(steps["baseline"] - steps["ideal"])


def test_signed_linearity_keeps_the_sign_and_the_amplitude():
    gain = 0.3 / 0.15**2
    for sign in (1, -1):
        steps = [gain * amplitude**2 for amplitude in AMPLITUDES]
        steps[8] += sign * 0.003
        worst, amplitude = error_budget.signed_linearity(steps)
        assert math.copysign(1, worst) == sign
        assert amplitude == pytest.approx(AMPLITUDES[8])
        assert abs(worst) == pytest.approx(1.0, rel=0.05)
