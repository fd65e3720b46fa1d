"""Figures of the project's benches, from the tables that their decks write."""

import numpy as np

from . import loop, offset, sequence
from .edges import crossings
from .waves import need

STATES = {"r": "state r", "b": "static phase b"}
# linear range of out: above vss and below vdd by these
OUT_LOW = 0.15
OUT_HEADROOM = 0.2
NULLING_LOOPS = {"a": "phase a", "b1": "phase b, noise gain 1", "b10": "phase b, noise gain 10"}


def _sweep(first, second):
    """The frequencies that two ac runs share."""
    frequency, other = need(first, "frequency")[0].real, need(second, "frequency")[0].real
    if not np.array_equal(frequency, other):
        raise ValueError("the two sweeps differ in frequency")
    return frequency


def ac(input_table, supply_table):
    """Open-loop gain A = -v(out)/v(inn) and supply gain v(out)/v(vdd) in each state; the worse of the states."""
    frequency = _sweep(input_table, supply_table)
    found = {}
    for state in STATES:
        output, inverting = need(input_table, f"v(out{state})", f"v(inn{state})")
        gain = -output / inverting
        supply = need(supply_table, f"v(out{state})")[0] / need(supply_table, "v(vdd)")[0]
        crossing, margin = loop.margin(frequency, gain)
        found[state] = {
            "a0_db": loop.decibels(gain[0]),
            "ugb_mhz": (crossing or 0.0) / 1e6,
            "pm_deg": margin,
            "psrr_10k_db": loop.decibels(loop.at(frequency, gain, 1e4) / loop.at(frequency, supply, 1e4)),
            "psrr_100k_db": loop.decibels(loop.at(frequency, gain, 1e5) / loop.at(frequency, supply, 1e5)),
        }
    worse = {name: min(found[state][name] for state in STATES) for name in found["r"]}
    for state in STATES:
        worse |= {f"{name.split('_')[0]}_{state}_{name.split('_', 1)[1]}": value for name, value in found[state].items()}
    return worse


def nulling(voltage_table, current_table):
    """Nulling loop gain by double injection at the nulling output; the lowest margin of the three loops."""
    frequency = _sweep(voltage_table, current_table)
    found = {}
    for name in NULLING_LOOPS:
        driving, loaded = need(voltage_table, f"v(namp{name})", f"v(ncore{name})")
        # ngspice's i(vz) runs from the core side to the amplifier side, against the loop
        probe = -need(current_table, f"i(vz{name})")[0]
        gain = loop.double_injection((driving, loaded), (probe, np.ones_like(probe)))
        crossing, margin = loop.margin(frequency, gain)
        found[f"pm_{name}_deg"] = margin
        found[f"fc_{name}_khz"] = (crossing or 0.0) / 1e3
        found[f"t0_{name}_db"] = loop.decibels(gain[0])
        found[f"t0_{name}_sign"] = float(np.sign(gain[0].real))
    found["pm_deg"] = min(found[f"pm_{name}_deg"] for name in NULLING_LOOPS)
    return found


def _clock_period(time, clock, level):
    edges = crossings(time, clock, level, rising=True)
    if len(edges) < 3:
        raise ValueError("fewer than three clock edges")
    return float(np.median(np.diff(edges)))


def _enabled_spans(time, enable, level):
    rises = crossings(time, enable, level, rising=True)
    falls = crossings(time, enable, level, rising=False)
    spans = []
    for rise in rises:
        after = falls[falls > rise]
        spans.append((rise, after[0] if len(after) else time[-1]))
    if not spans:
        raise ValueError("enable never rises")
    return spans


def offset_bench(table, vdd):
    """Raw offset in state r with nothing injected; then, for each enable pulse, the final offset of the
    worse phase and the clock cycles from enable until every phase stays within the band."""
    time, inp, inn, injected, enable, clock, phase_a, phase_b = need(
        table, "time", "v(inp)", "v(inn)", "injected", "v(en)", "v(clk)", "v(xamp.sa)", "v(xamp.sb)")
    level = vdd / 2
    difference = inp - inn
    period = _clock_period(time, clock, level)
    spans = _enabled_spans(time, enable, level)

    quiet = (time > 10e-6) & (time < spans[0][0]) & (np.abs(injected) < 1e-6)
    if np.count_nonzero(quiet) < 10 or not np.all(np.diff(np.nonzero(quiet)[0]) == 1):
        raise ValueError("no single stretch of state r with nothing injected before enable")
    quiet_times = time[quiet]
    found = {"vos_raw_uv": offset.window_mean(time, difference, quiet_times[0], quiet_times[-1]) * 1e6}

    worst, settle = [], []
    for number, (start, stop) in enumerate(spans, start=1):
        windows = offset.measure(time, difference, offset.phase_windows(time, phase_a, phase_b, level, start, stop))
        values = offset.final(windows)
        sign = "pos" if np.interp((start + stop) / 2, time, injected) > 0 else "neg"
        found[f"vos_{sign}_a_uv"] = values["A"] * 1e6
        found[f"vos_{sign}_b_uv"] = values["B"] * 1e6
        worst.append(abs(offset.worst(values)) * 1e6)
        settle.append((offset.settle_time(windows, values) - start) / period)
    found["vos_max_uv"] = max(worst)
    found["settle_cycles"] = max(settle)
    return found


def function_bench(table, vdd):
    """The whole circuit: ready count, break-before-make gap, supply current after ready, and the final
    offset of the worse phase on each common-mode plateau after ready."""
    time, inp, inn, common, enable, clock, ready, phase_a, input_short, phase_b, supply = need(
        table, "time", "v(inp)", "v(inn)", "v(src)", "v(en)", "v(clk)", "v(ready)",
        "v(xtz.xamp.sa)", "v(xtz.xamp.sz)", "v(xtz.xamp.sb)", "i(vsup)")
    level = vdd / 2
    difference = inp - inn
    found = {"ready_cycles": float(sequence.ready_edges(time, clock, enable, ready, level))}
    readied = crossings(time, ready, level, rising=True)[0]

    enabled = crossings(time, enable, level, rising=True)[0]
    after = time >= enabled
    gaps = sequence.gaps(time[after], [phase_a[after], input_short[after]], phase_b[after], level)
    if not gaps:
        raise ValueError("no phase change to time")
    found["gap_min_ns"] = min(gaps) * 1e9
    # vsup's current runs into its positive node, so the supply current is its negative
    found["idd_ua"] = -sequence.whole_cycles_mean(time, supply, clock, level, readied, time[-1]) * 1e6

    windows = offset.measure(time, difference, offset.phase_windows(time, phase_a, phase_b, level, readied))
    plateaus = {}
    for window in windows:
        first, last = np.interp([window.start, window.stop], time, common)
        if abs(first - last) < 1e-3:
            plateaus.setdefault(round(float(first), 2), []).append(window)
    if not plateaus:
        raise ValueError("no phase lies on a common-mode plateau after ready")
    worst = []
    for common_mode, group in sorted(plateaus.items()):
        values = offset.final(group)
        name = f"{common_mode:.2f}".replace(".", "p")
        found[f"vos_cm{name}_a_uv"] = values["A"] * 1e6
        found[f"vos_cm{name}_b_uv"] = values["B"] * 1e6
        worst.append(abs(offset.worst(values)) * 1e6)
    found["vos_max_uv"] = max(worst)
    return found


def _time_high(time, control, level, start, stop):
    """Time within [start, stop] during which the control is at or above the level."""
    rises = list(crossings(time, control, level, rising=True))
    falls = list(crossings(time, control, level, rising=False))
    if control[0] >= level:
        rises.insert(0, time[0])
    if control[-1] >= level:
        falls.append(time[-1])
    return sum(max(0.0, min(fall, stop) - max(rise, start)) for rise, fall in zip(rises, falls))


def overload_span(time, out, vdd):
    """First instant that out leaves its linear range and last instant that it comes back."""
    low, high = OUT_LOW, vdd - OUT_HEADROOM
    left = np.concatenate([crossings(time, out, high, rising=True), crossings(time, out, low, rising=False)])
    back = np.concatenate([crossings(time, out, high, rising=False), crossings(time, out, low, rising=True)])
    if not len(left):
        raise ValueError("out never leaves its linear range")
    start = left.min()
    back = back[back > start]
    if not len(back) or not low <= out[-1] <= high:
        raise ValueError("out does not come back into its linear range")
    return start, back.max()


def windup_bench(table, vdd):
    """Out driven to a rail while enabled, after ready. Figures: the worst phase offset in every window
    after out is back in its linear range during which ready is high; clock periods from out's return
    to ready; how long phase B's switch and ready stayed high while out was outside its range; and
    how long after out's return phase B first closes again."""
    time, inp, inn, out, clock, ready, phase_a, phase_b = need(
        table, "time", "v(inp)", "v(inn)", "v(out)", "v(clk)", "v(ready)", "v(xtz.xamp.sa)", "v(xtz.xamp.sb)")
    level = vdd / 2
    start, stop = overload_span(time, out, vdd)
    if np.interp(start, time, ready) < level:
        raise ValueError("ready is not high when out leaves its linear range")
    period = _clock_period(time, clock, level)
    found = {"overload_us": (stop - start) * 1e6,
             "switch_delay_ns": _time_high(time, phase_b, level, start, stop) * 1e9,
             "ready_overload_ns": _time_high(time, ready, level, start, stop) * 1e9}

    resumed = crossings(time, phase_b, level, rising=True)
    resumed = resumed[resumed > stop]
    readied = crossings(time, ready, level, rising=True)
    readied = readied[readied > stop]
    if not len(resumed) or not len(readied):
        raise ValueError("phase b or ready never returns after the overload")
    found["b_resume_us"] = (resumed[0] - stop) * 1e6
    found["ready_cycles"] = (readied[0] - stop) / period

    windows = offset.phase_windows(time, phase_a, phase_b, level, stop)
    # a window counts when ready is high for most of it: ready rises at a clock edge, a gap before
    # the next phase's switches close, so the phase before it would otherwise count too
    windows = [window for window in windows
               if _time_high(time, ready, level, window.start, window.stop) > (window.stop - window.start) / 2]
    if len(windows) < 2 * offset.FINAL_CYCLES:
        raise ValueError(f"only {len(windows)} phases with ready high after the overload, {2 * offset.FINAL_CYCLES} needed")
    windows = offset.measure(time, inp - inn, windows)
    found["vos_recovery_uv"] = max(abs(window.mean) for window in windows) * 1e6
    return found


def overload_bench(table, vdd):
    """The overload detector alone: its four thresholds from the slow sweep (the first crossings of
    the flag on each side), its worst delay from the fast steps (the last rises of the flag), its
    current while out is in range, and its flag with iref removed as a share of vdd."""
    time, out, flag, unbiased, supply = need(table, "time", "v(out)", "v(flag)", "v(flagoff)", "i(vdet)")
    level = vdd / 2
    found = {}
    delays = []
    for side, upper in (("high", True), ("low", False)):
        rises = crossings(time, flag, level, rising=True)
        falls = crossings(time, flag, level, rising=False)
        rises = rises[(np.interp(rises, time, out) > level) == upper]
        falls = falls[(np.interp(falls, time, out) > level) == upper]
        if not len(rises) or not len(falls):
            raise ValueError(f"the flag does not both rise and fall at the {side} edge")
        enter, leave = np.interp([rises[0], falls[0]], time, out)
        if upper:
            enter, leave = vdd - enter, vdd - leave
        found[f"{side}_enter_mv"] = enter * 1e3
        found[f"{side}_exit_mv"] = leave * 1e3
        found[f"{side}_hysteresis_mv"] = (leave - enter) * 1e3
        threshold = vdd - enter if upper else enter
        passed = crossings(time, out, threshold, rising=upper)
        passed = passed[passed <= rises[-1]]
        if not len(passed):
            raise ValueError(f"out never passes the {side} threshold before the flag rises")
        delays.append(rises[-1] - passed[-1])
    found["delay_ns"] = max(delays) * 1e9

    quiet = (time > 1e-6) & (np.abs(out - out[0]) < 1e-3) & (flag < level)
    if np.count_nonzero(quiet) < 10:
        raise ValueError("no quiet stretch with out in range and the flag low")
    # vdet's current runs into its positive node, so the detector's current is its negative
    found["idd_ua"] = -float(np.mean(supply[quiet])) * 1e6
    found["unbiased_flag_pct"] = float(np.min(unbiased[time > 1e-6])) / vdd * 100
    return found


def ripple_bench(table, vdd):
    """Offset under supply ripple or ground bounce: for each enable pulse, the final offset of each
    phase, whose windows must all have ready high throughout; the worst of both phases and both signs."""
    time, inp, inn, injected, enable, ready, phase_a, phase_b, supply, ground = need(
        table, "time", "v(inp)", "v(inn)", "injected", "v(en)", "v(ready)", "v(xamp.sa)", "v(xamp.sb)",
        "supply", "v(vss)")
    level = vdd / 2
    difference = inp - inn
    found, worst, used = {}, [], []
    for start, stop in _enabled_spans(time, enable, level):
        windows = offset.measure(time, difference, offset.phase_windows(time, phase_a, phase_b, level, start, stop))
        final = offset.final_windows(windows)
        for window in final:
            inside = (time > window.start) & (time < window.stop)
            edges = np.interp([window.start, window.stop], time, ready)
            if min(edges.min(), ready[inside].min(initial=np.inf)) <= level:
                raise ValueError(f"ready is low in the phase {window.phase} window from {window.start:g} s")
        values = offset.final(final)
        sign = "pos" if np.interp((start + stop) / 2, time, injected) > 0 else "neg"
        if f"vos_{sign}_a_uv" in found:
            raise ValueError(f"two enable pulses with {sign} injection")
        found[f"vos_{sign}_a_uv"] = values["A"] * 1e6
        found[f"vos_{sign}_b_uv"] = values["B"] * 1e6
        worst.append(abs(offset.worst(values)) * 1e6)
        used += final
    if len(worst) != 2:
        raise ValueError("the run needs one enable pulse with each sign injected")
    inside = np.zeros_like(time, dtype=bool)
    for window in used:
        inside |= (time >= window.start) & (time <= window.stop)
    found["supply_pp_mv"] = float(np.ptp(supply[inside])) * 1e3
    found["ground_pp_mv"] = float(np.ptp(ground[inside])) * 1e3
    found["vos_max_uv"] = max(worst)
    return found
