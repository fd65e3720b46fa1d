import numpy as np
import pytest

from telzero import loop

FREQUENCY = np.logspace(0, 9, 901)


def two_pole(a0, pole1, pole2):
    s = 1j * FREQUENCY
    return a0 / ((1 + s / pole1) * (1 + s / pole2))


def test_two_pole_margin_known_answer():
    # a0 = 1e4, poles at 100 Hz and 1 MHz: crossover near 1e4 * 100 Hz / sqrt(1 + (f/1e6)^2)
    gain = two_pole(1e4, 100.0, 1e6)
    crossing, margin = loop.margin(FREQUENCY, gain)
    exact = 786151.37  # |T| = 1, solved with brentq for these poles
    assert crossing == pytest.approx(exact, rel=0.01)
    expected = 180 - np.degrees(np.arctan(exact / 100) + np.arctan(exact / 1e6))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 50 < margin < 53


def test_factor_of_two_in_gain_moves_crossover():
    low, _ = loop.margin(FREQUENCY, two_pole(1e3, 100.0, 1e8))
    high, _ = loop.margin(FREQUENCY, two_pole(2e3, 100.0, 1e8))
    assert high / low == pytest.approx(2.0, rel=0.02)


def test_positive_feedback_fails():
    crossing, margin = loop.margin(FREQUENCY, -two_pole(1e4, 100.0, 1e6))
    assert crossing is None and margin == loop.NO_MARGIN


def test_gain_below_one_fails():
    crossing, margin = loop.margin(FREQUENCY, two_pole(0.5, 100.0, 1e6))
    assert crossing is None and margin == loop.NO_MARGIN


def test_falling_frequencies_fail():
    with pytest.raises(ValueError):
        loop.margin(FREQUENCY[::-1], two_pole(1e4, 100.0, 1e6)[::-1])


def double_injection_runs(gain, output_resistance, load):
    """Both injections of Middlebrook's method, solved by hand for an amplifier of gain -gain with a
    Thevenin output resistance driving a load that returns to its input."""
    v_b = load / ((gain + 1) * load + output_resistance)
    voltage_run = (v_b - 1, v_b)
    v_b = 1 / ((gain + 1) / output_resistance + 1 / load)
    i_probe = -(gain + 1) * v_b / output_resistance
    return voltage_run, (i_probe, np.ones_like(i_probe))


@pytest.mark.parametrize("output_resistance", [1e2, 1e5, 1e8])
def test_double_injection_is_exact_for_any_loading(output_resistance):
    s = 2j * np.pi * FREQUENCY
    gain = 1e3 / (1 + s / (2 * np.pi * 1e3))
    load = 1 / (1 / 1e6 + s * 1e-12)
    exact = gain * load / (load + output_resistance)
    found = loop.double_injection(*double_injection_runs(gain, output_resistance, load))
    assert np.allclose(found, exact, rtol=1e-9)


def test_voltage_injection_alone_would_be_wrong_here():
    s = 2j * np.pi * FREQUENCY
    gain = 1e3 * np.ones_like(s)
    load = 1 / (1 / 1e6 + s * 1e-12)
    (v_a, v_b), _ = double_injection_runs(gain, 1e6, load)
    exact = gain * load / (load + 1e6)
    assert not np.allclose(-v_a / v_b, exact, rtol=0.1)


def test_value_at_a_frequency():
    gain = two_pole(1e4, 100.0, 1e6)
    assert abs(loop.at(FREQUENCY, gain, 1e4)) == pytest.approx(1e4 / np.hypot(1, 100), rel=1e-3)
    with pytest.raises(ValueError):
        loop.at(FREQUENCY, gain, 1e10)
