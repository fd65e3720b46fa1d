"""Loop gain, crossover and margins from complex frequency responses."""

import numpy as np

# printed when the loop's DC feedback is positive, or its gain never reaches 1: such a loop fails
NO_MARGIN = -180.0


def double_injection(voltage_run, current_run):
    """Loop gain from Middlebrook's two injections at one break point, exact for any loading there.

    The break is a series source from node a (the driving side) to node b (the loaded side, which
    leads round the loop back to a). voltage_run is (v_a, v_b) with the series source at 1 V;
    current_run is (i_probe, i_injected), the current from a to b through the 0 V series source and
    the current injected into b, with the shunt source driving instead.
    """
    v_a, v_b = map(np.asarray, voltage_run)
    i_probe, i_injected = map(np.asarray, current_run)
    voltage_ratio = -v_a / v_b
    current_ratio = -i_probe / (i_probe + i_injected)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def crossover(frequency, gain):
    """First frequency at which |gain| falls through 1, interpolated in log frequency and log gain; None if none."""
    magnitude = np.log10(np.abs(gain))
    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if not len(below):
        return None
    k = below[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    return 10 ** (np.log10(frequency[k]) + share * (np.log10(frequency[k + 1]) - np.log10(frequency[k])))


def unwrapped_phase(gain):
    """Phase in degrees, unwrapped from the lowest frequency, which is taken within +-180 degrees."""
    return np.degrees(np.unwrap(np.angle(gain)))


def margin(frequency, gain):
    """(crossover in Hz, phase margin in degrees) of a negative-feedback loop gain T (T > 0 at DC).

    A loop whose DC gain is negative (positive feedback) or below 1 gets NO_MARGIN and no crossover.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    if gain[0].real <= 0:
        return None, NO_MARGIN
    crossing = crossover(frequency, gain)
    if crossing is None:
        return None, NO_MARGIN
    phase = np.interp(np.log10(crossing), np.log10(frequency), unwrapped_phase(gain))
    return crossing, 180.0 + phase


def decibels(value):
    return 20.0 * np.log10(np.abs(value))


def at(frequency, response, point):
    """Response at one frequency, interpolated in log frequency (magnitude in dB and unwrapped phase)."""
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"{point:g} Hz lies outside the sweep")
    x = np.log10(frequency)
    level = np.interp(np.log10(point), x, decibels(response))
    phase = np.interp(np.log10(point), x, np.unwrap(np.angle(response)))
    return 10 ** (level / 20) * np.exp(1j * phase)
