import numpy as np
import pytest

from telzero import sequence

STEP = 1e-9


def pulse(time, rise, fall):
    return np.where((time >= rise) & (time < fall), 1.8, 0.0)


def test_gaps_known_answer():
    time = np.arange(0, 40e-6, STEP)
    phase_a = pulse(time, 0.05e-6, 10e-6) + pulse(time, 20.03e-6, 30e-6)
    input_short = pulse(time, 0.0, 10.01e-6) + pulse(time, 20.02e-6, 30.01e-6)
    phase_b = pulse(time, 10.05e-6, 20e-6)
    found = sequence.gaps(time, [phase_a, input_short], phase_b, 0.9)
    # a to b: b closes 40 ns after the later a-side opening; b to a: the earlier a-side closes 20 ns later
    assert sorted(np.round(np.array(found) * 1e9)) == [20, 40]


def test_overlap_is_negative():
    time = np.arange(0, 30e-6, STEP)
    phase_a = pulse(time, 0.0, 10.03e-6)
    phase_b = pulse(time, 10.0e-6, 20e-6)
    found = sequence.gaps(time, [phase_a], phase_b, 0.9)
    assert min(found) == pytest.approx(-30e-9, abs=2e-9)


def test_ready_counts_clock_edges():
    sample = np.arange(20000)
    time = sample * 10e-9
    clock = np.where(sample % 1000 < 500, 1.8, 0.0)
    enable = np.where(time > 12e-6, 1.8, 0.0)
    # clock rises at 20, 30, ... us after enable; ready 50 ns after the 17th of them (180 us)
    ready = np.where(time > 180.05e-6, 1.8, 0.0)
    assert sequence.ready_edges(time, clock, enable, ready, 0.9) == 17
    with pytest.raises(ValueError):
        sequence.ready_edges(time, clock, enable, np.zeros_like(time), 0.9)


def test_whole_cycles_mean_ignores_part_cycles():
    sample = np.arange(10000)
    time = sample * 10e-9
    clock = np.where(sample % 1000 < 500, 1.8, 0.0)
    current = np.where(sample % 1000 < 100, 100e-6, 50e-6)
    assert sequence.whole_cycles_mean(time, current, clock, 0.9, 12e-6, 95e-6) == pytest.approx(55e-6, rel=1e-3)
    with pytest.raises(ValueError):
        sequence.whole_cycles_mean(time, current, clock, 0.9, 12e-6, 14e-6)
