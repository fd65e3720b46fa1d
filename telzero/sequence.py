"""Switch-control timing, ready count and supply current from a transient."""

import numpy as np

from .edges import crossings, window_mean


def gaps(time, a_controls, b_control, level):
    """Break-before-make gaps in seconds, one for each edge of the B control; negative where the sides overlap."""
    b_rises = crossings(time, b_control, level, rising=True)
    b_falls = crossings(time, b_control, level, rising=False)
    found = []

    for rise in b_rises:
        opened = []
        for control in a_controls:
            falls = crossings(time, control, level, rising=False)
            if np.interp(rise, time, control) > level:
                later = falls[falls > rise]
                opened.append(later[0] if len(later) else time[-1])
            elif len(earlier := falls[falls <= rise]):
                opened.append(earlier[-1])
        if opened:
            found.append(rise - max(opened))

    for fall in b_falls:
        closed = []
        for control in a_controls:
            rises = crossings(time, control, level, rising=True)
            if np.interp(fall, time, control) > level:
                earlier = rises[rises <= fall]
                closed.append(earlier[-1] if len(earlier) else time[0])
            elif len(later := rises[rises > fall]):
                closed.append(later[0])
        if closed:
            found.append(min(closed) - fall)
    return found


def ready_edges(time, clock, enable, ready, level):
    """Rising clock edges from enable's rise to ready's rise."""
    enabled = crossings(time, enable, level, rising=True)
    if not len(enabled):
        raise ValueError("enable never rises")
    readied = crossings(time, ready, level, rising=True)
    readied = readied[readied > enabled[0]]
    if not len(readied):
        raise ValueError("ready never rises after enable")
    edges = crossings(time, clock, level, rising=True)
    return int(np.count_nonzero((edges > enabled[0]) & (edges < readied[0])))


def whole_cycles_mean(time, value, clock, level, start, stop):
    """Mean of value over the whole clock periods between start and stop."""
    edges = crossings(time, clock, level, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise ValueError("not one whole clock period in the window")
    return window_mean(time, value, edges[0], edges[-1])
