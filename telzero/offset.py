"""Offset at the pins in a transient, phase by phase."""

import dataclasses

import numpy as np

from .edges import crossings, window_mean

# left out after and before every switching edge: none, so that the update glitches count as a slow
# loop sees them, each in the phase that it starts
GUARD = 0.0
# settled: every later phase within this of its final value
SETTLE_BAND = 100e-6
# final value: the last four auto-zero cycles
FINAL_CYCLES = 4


@dataclasses.dataclass
class Window:
    phase: str
    start: float
    stop: float
    mean: float = 0.0


def phase_windows(time, phase_a, phase_b, level, start=None, stop=None):
    """Phase windows that tile the run: each from its control's rising crossing to the other control's
    next rising crossing. A phase that the other does not follow within 1 us of its end (enable fell,
    or the run ended) is left out, since it was cut short."""
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    rises = {name: crossings(time, control, level, rising=True) for name, control in (("A", phase_a), ("B", phase_b))}
    falls = {name: crossings(time, control, level, rising=False) for name, control in (("A", phase_a), ("B", phase_b))}
    events = sorted((moment, name) for name in rises for moment in rises[name] if start <= moment <= stop)
    windows = []
    for number, (moment, name) in enumerate(events):
        own = falls[name][falls[name] > moment]
        if not len(own) or own[0] > stop:
            continue
        if number + 1 < len(events) and events[number + 1][0] - own[0] < 1e-6:
            windows.append(Window(name, moment, events[number + 1][0]))
    return windows


def measure(time, difference, windows, guard=GUARD):
    """Fill in each window's mean of the difference, leaving out the guard at each end."""
    for window in windows:
        if window.stop - window.start <= max(4 * guard, 1e-6):
            raise ValueError(f"a phase {window.phase} of {window.stop - window.start:g} s is too short to measure")
        window.mean = window_mean(time, difference, window.start + guard, window.stop - guard)
    return windows


def final(windows, cycles=FINAL_CYCLES):
    """{phase: mean of its last few windows}; both phases must have that many."""
    values = {}
    for phase in ("A", "B"):
        means = [window.mean for window in windows if window.phase == phase]
        if len(means) < cycles:
            raise ValueError(f"only {len(means)} phase {phase} windows, {cycles} needed for the final value")
        values[phase] = float(np.mean(means[-cycles:]))
    return values


def final_windows(windows, cycles=FINAL_CYCLES):
    """The windows that make up the final value: the last few of each phase."""
    chosen = []
    for phase in ("A", "B"):
        own = [window for window in windows if window.phase == phase]
        if len(own) < cycles:
            raise ValueError(f"only {len(own)} phase {phase} windows, {cycles} needed for the final value")
        chosen += own[-cycles:]
    return sorted(chosen, key=lambda window: window.start)


def worst(values):
    """The final value of larger magnitude, either phase."""
    return max(values.values(), key=abs)


def settle_time(windows, values, band=SETTLE_BAND):
    """Start of the first window from which every window stays within the band of its phase's final value."""
    settled = None
    for window in reversed(windows):
        if abs(window.mean - values[window.phase]) > band:
            break
        settled = window.start
    if settled is None:
        raise ValueError("the last window is outside the settling band")
    return settled
