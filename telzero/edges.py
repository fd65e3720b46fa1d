"""Threshold crossings of sampled waveforms, by linear interpolation between samples."""

import numpy as np


def crossings(time, value, level, rising=True):
    value = np.asarray(value) - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] >= 0) & (value[1:] < 0))[0]
    share = value[index] / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def first_after(times, start):
    later = times[times > start]
    return later[0] if len(later) else None


def window_mean(time, value, start, stop):
    """Mean of the piecewise-linear waveform over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    steps = np.diff(time) * (value[1:] + value[:-1]) / 2
    integral = np.concatenate([[0.0], np.cumsum(steps)])
    return (np.interp(stop, time, integral) - np.interp(start, time, integral)) / (stop - start)
