import numpy as np
import pytest

from telzero import offset

PERIOD = 10e-6
GAP = 40e-9


def controls(cycles, step=5e-9):
    """A then B, each a whole clock period less the gap, from t = 0."""
    time = np.arange(0, 2 * PERIOD * cycles, step)
    place = np.mod(time, 2 * PERIOD)
    phase_a = ((place > GAP) & (place < PERIOD)).astype(float) * 1.8
    phase_b = ((place > PERIOD + GAP) & (place < 2 * PERIOD)).astype(float) * 1.8
    return time, phase_a, phase_b


def two_level(time, level_a, level_b, glitch=5e-3, area=0.0):
    """level_a in phase A and level_b in B, switching as each phase's switches close. Every phase
    starts 10 ns later with a glitch of +glitch then -glitch, 0.1 us each, and then a 1 us step whose
    area is area (V s)."""
    place = np.mod(time - GAP, PERIOD) - 10e-9
    in_b = np.mod(time - GAP, 2 * PERIOD) >= PERIOD
    value = np.where(in_b, level_b, level_a)
    doublet = np.where((place > 0) & (place < 0.1e-6), glitch, 0.0) - np.where((place >= 0.1e-6) & (place < 0.2e-6), glitch, 0.0)
    tail = np.where((place >= 0.2e-6) & (place < 1.2e-6), area / 1e-6, 0.0)
    return value + doublet + tail


@pytest.mark.parametrize("level_a, level_b", [(-20e-6, 230e-6), (230e-6, -20e-6)])
def test_each_phase_apart_and_the_larger_wins(level_a, level_b):
    time, phase_a, phase_b = controls(8)
    windows = offset.measure(time, two_level(time, level_a, level_b), offset.phase_windows(time, phase_a, phase_b, 0.9))
    values = offset.final(windows)
    assert values["A"] == pytest.approx(level_a, abs=1e-6)
    assert values["B"] == pytest.approx(level_b, abs=1e-6)
    assert offset.worst(values) == pytest.approx(230e-6, abs=1e-6)


def test_glitch_area_counts_in_its_phase():
    time, phase_a, phase_b = controls(8)
    # 1 mV for 1 us at the start of each phase: 100 uV on a 10 us phase
    windows = offset.measure(time, two_level(time, 0.0, 0.0, area=1e-9), offset.phase_windows(time, phase_a, phase_b, 0.9))
    values = offset.final(windows)
    assert values["A"] == pytest.approx(100e-6, rel=0.02)
    assert values["B"] == pytest.approx(100e-6, rel=0.02)


def test_windows_tile_the_run():
    time, phase_a, phase_b = controls(4)
    windows = offset.phase_windows(time, phase_a, phase_b, 0.9)
    assert [window.phase for window in windows][:6] == ["A", "B"] * 3
    assert all(abs(after.start - before.stop) < 1e-12 for before, after in zip(windows, windows[1:]))


def test_a_whole_cycle_mean_would_hide_it():
    time, phase_a, phase_b = controls(8)
    difference = two_level(time, -22e-6, 150e-6, glitch=0.0)
    assert abs(np.mean(difference)) < 100e-6
    windows = offset.measure(time, difference, offset.phase_windows(time, phase_a, phase_b, 0.9))
    assert offset.worst(offset.final(windows)) == pytest.approx(150e-6, abs=1e-6)


def test_swapped_controls_swap_the_phases():
    time, phase_a, phase_b = controls(8)
    difference = two_level(time, 10e-6, 60e-6)
    swapped = offset.final(offset.measure(time, difference, offset.phase_windows(time, phase_b, phase_a, 0.9)))
    assert swapped["A"] == pytest.approx(60e-6, abs=1e-6)
    assert swapped["B"] == pytest.approx(10e-6, abs=1e-6)


def test_settling_of_a_known_exponential():
    time, phase_a, phase_b = controls(20)
    # 3 mV decaying with a 20 us time constant: inside 100 uV after 20 us * ln(30) = 68 us
    difference = 3e-3 * np.exp(-time / 20e-6)
    windows = offset.measure(time, difference, offset.phase_windows(time, phase_a, phase_b, 0.9))
    settled = offset.settle_time(windows, offset.final(windows))
    # the first window whose mean is within the band starts at the next phase edge after about 62 us
    assert settled == pytest.approx(70e-6 + GAP, abs=1e-7)


def test_too_few_cycles_fail():
    time, phase_a, phase_b = controls(3)
    windows = offset.measure(time, np.zeros_like(time), offset.phase_windows(time, phase_a, phase_b, 0.9))
    with pytest.raises(ValueError):
        offset.final(windows)


def test_unsettled_run_fails():
    time, phase_a, phase_b = controls(6)
    difference = np.where(time > time[-1] - 15e-6, 1e-3, 0.0)
    windows = offset.measure(time, difference, offset.phase_windows(time, phase_a, phase_b, 0.9))
    values = {"A": 0.0, "B": 0.0}
    with pytest.raises(ValueError):
        offset.settle_time(windows, values)
