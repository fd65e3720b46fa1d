"""Figures of the project's benches, from the tables that their decks write."""

import numpy as np
from scipy import integrate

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


def guard_events(time, flag, ready, level):
    """Rises of the phase-B guard's flag while ready is high, the only ones the sequencer takes."""
    rises = crossings(time, flag, level, rising=True)
    return int(np.count_nonzero(np.interp(rises, time, ready) > level))


def offset_bench(table, vdd):
    """Raw offset in state r with nothing injected; then, for each enable pulse, the final offset of the
    worse phase and the clock cycles from enable until every phase stays within the band; and the
    guard's events over the run."""
    time, inp, inn, injected, enable, clock, phase_a, phase_b, ready, flag = need(
        table, "time", "v(inp)", "v(inn)", "injected", "v(en)", "v(clk)", "v(xamp.sa)", "v(xamp.sb)",
        "v(ready)", "v(guard)")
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
    found["guard_events"] = guard_events(time, flag, ready, level)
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
    phase, whose windows must all have ready high throughout; the worst of both phases and both
    signs; and the guard's events over the run."""
    time, inp, inn, injected, enable, ready, phase_a, phase_b, supply, ground, flag = need(
        table, "time", "v(inp)", "v(inn)", "injected", "v(en)", "v(ready)", "v(xamp.sa)", "v(xamp.sb)",
        "supply", "v(vss)", "v(guard)")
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
    # the flag is a logic level against the block's own vss
    found["guard_events"] = guard_events(time, flag - ground, ready, level)
    return found


# a nulling output against its hold just before its switch closes: read this long before the control
# rises through half supply, while the switch is still open
HOLD_LEAD = 2e-9
# the hold pair's difference again this long after the closing
HOLD_AFTER = 1e-6
# closings of each switch measured, the last of each enable pulse
HOLD_CLOSINGS = 3
# each output: its switch's control, the output, and its hold's plus and minus plates
HOLD_SIDES = {"a": ("v(xamp.sa)", "v(xamp.nout_a)", "v(xamp.ca_p)", "v(xamp.ca_n)"),
              "b": ("v(xamp.sb)", "v(xamp.nout_b)", "v(xamp.cb_p)", "v(xamp.cb_n)")}


def hold_steps(time, control, output, plus, minus, level, start, stop, count=HOLD_CLOSINGS):
    """The last few closings of one switch within [start, stop]: for each, the output less the plus plate
    HOLD_LEAD before the control rises through the level, and the change of the plate difference from
    then to HOLD_AFTER after that crossing, in volts. A closing counts only if HOLD_AFTER after it still
    lies within the span."""
    closings = crossings(time, control, level, rising=True)
    closings = closings[(closings > start) & (closings + HOLD_AFTER < stop)]
    if len(closings) < count:
        raise ValueError(f"only {len(closings)} closings from {start:g} to {stop:g} s, {count} needed")
    closings = closings[-count:]
    before = closings - HOLD_LEAD
    if np.any(np.interp(before, time, control) > 0.2 * level):
        raise ValueError("a switch's control is not low just before its closing")
    difference = plus - minus
    step = np.interp(before, time, output) - np.interp(before, time, plus)
    moved = np.interp(closings + HOLD_AFTER, time, difference) - np.interp(before, time, difference)
    return step, moved


def _signed_worst(values):
    values = np.asarray(values, float)
    return float(values[np.argmax(np.abs(values))])


def holds_bench(table, vdd):
    """Each nulling output against its hold at its switch's closing, over the last few closings of each
    enable pulse (one pulse with each sign injected): the step between output and plus plate just before
    the closing and the change of the pair's difference over the first microsecond after it, each the
    worst magnitude with its sign, for each sign and over both; the worst of both outputs."""
    time, injected, enable = need(table, "time", "injected", "v(en)")
    sides = {side: need(table, *names) for side, names in HOLD_SIDES.items()}
    level = vdd / 2
    found, steps, moves = {}, {side: [] for side in sides}, {side: [] for side in sides}
    for start, stop in _enabled_spans(time, enable, level):
        sign = "pos" if np.interp((start + stop) / 2, time, injected) > 0 else "neg"
        if f"step_a_{sign}_mv" in found:
            raise ValueError(f"two enable pulses with {sign} injection")
        for side, (control, output, plus, minus) in sides.items():
            step, moved = hold_steps(time, control, output, plus, minus, level, start, stop)
            found[f"step_{side}_{sign}_mv"] = _signed_worst(step) * 1e3
            found[f"diff_{side}_{sign}_mv"] = _signed_worst(moved) * 1e3
            steps[side] += list(step)
            moves[side] += list(moved)
    if len(found) != 4 * len(sides):
        raise ValueError("the run needs one enable pulse with each sign injected")
    for side in sides:
        found[f"step_{side}_mv"] = _signed_worst(steps[side]) * 1e3
        found[f"diff_{side}_mv"] = _signed_worst(moves[side]) * 1e3
    found["step_max_mv"] = max(abs(found[f"step_{side}_mv"]) for side in sides)
    found["diff_max_mv"] = max(abs(found[f"diff_{side}_mv"]) for side in sides)
    return found


# in-range steps: the level source is flat between its steps and moves faster than this (V/s) on them
STEP_SLOPE = 10.0
# moves of the level source less than this apart are one step
STEP_JOIN = 0.1e-6
# a step ends in the last microsecond of phase B when its phase ends within this of the step's end
STEP_LAST = 1e-6
# phase A's switches close at most this long after phase B's end (the break-before-make gap)
STEP_GAP = 0.1e-6
# out's own change over a step, between like phases before it and at the end of its recovery, must
# agree with the level source's change reversed within this share of it and this much (out also
# carries twice the offset's change)
STEP_AGREE = (0.1, 0.2e-3)
# out's step lasts from the start of the level's edge until out stays within STEP_SETTLED of its
# level over the STEP_HOLD that follows STEP_SLEW after the edge's end, and at most that long: a
# window that opens while out still slews is part of the step, and a lasting offset, which moves out
# with it, is never taken for a slew. out, not the input error, since the switch edges put spikes of
# mV on inn at every phase change
STEP_SETTLED = 1e-3
STEP_SLEW = 1e-6
STEP_HOLD = 0.5e-6
# a window opening this close to out's settling counts
STEP_OPEN = 2e-9


def settled_after(time, out, stop):
    """End of out's step whose level edge ends at stop: see STEP_SETTLED."""
    limit = stop + STEP_SLEW
    if time[-1] < limit + STEP_HOLD:
        raise ValueError(f"the run ends before out settles after the step ending at {stop:g} s")
    final = offset.window_mean(time, out, limit, limit + STEP_HOLD)
    span = (time > stop) & (time < limit)
    away = np.nonzero(span & (np.abs(out - final) > STEP_SETTLED))[0]
    return float(time[away[-1] + 1]) if len(away) else stop


def level_steps(time, level):
    """Spans over which the level source moves: [(start, stop, change)], in time order."""
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise")
    moving = np.nonzero(np.abs(np.diff(level) / np.diff(time)) > STEP_SLOPE)[0]
    if not len(moving):
        raise ValueError("the level source never steps")
    spans = []
    for group in np.split(moving, np.nonzero(np.diff(moving) > 1)[0] + 1):
        first, last = group[0], group[-1] + 1
        if spans and time[first] - spans[-1][1] < STEP_JOIN:
            first = spans.pop()[3]
        spans.append((time[first], time[last], level[last] - level[first], first))
    return [(start, stop, change) for start, stop, change, _ in spans]


def _high_throughout(time, control, level, start, stop):
    inside = (time > start) & (time < stop)
    return min(np.interp([start, stop], time, control).min(), control[inside].min(initial=np.inf)) > level


def step_bench(table, vdd):
    """Offset with ready high around in-range output steps made by the level source (out moves by the
    level's change reversed). A phase window counts when ready is high throughout it and no part of
    a step lies in it, a step lasting from the start of the level's edge until out has settled
    (see STEP_SETTLED). Figures: the worst |offset| over the counted windows, with its
    window's start and phase; the worst over the windows clear of the level's edges that hold out's
    slew (not judged); the worst before the first step and after each step (numbered from 1
    in time); each step's size and edge, and where it ends from its phase B's switches closing; the
    injected offset; the guard's events; how long out took to settle after each edge; and, for each
    step that ends in the last microsecond of phase B, the change of the next phase A's offset
    against the last phase A before the step, per mV of out's step
    (signed: negative where the offset moves against out), with the largest magnitude and its sign."""
    time, inp, inn, injected, out, lev, ready, phase_a, phase_b, flag = need(
        table, "time", "v(inp)", "v(inn)", "injected", "v(out)", "v(lev)", "v(ready)", "v(xamp.sa)", "v(xamp.sb)",
        "v(guard)")
    level = vdd / 2
    steps = level_steps(time, lev)
    readied = crossings(time, ready, level, rising=True)
    for start, _, _ in steps:
        if not len(readied) or readied[0] > start or np.interp(start, time, ready) <= level:
            raise ValueError(f"ready is not high when the step at {start:g} s starts")

    windows = offset.measure(time, inp - inn, offset.phase_windows(time, phase_a, phase_b, level, readied[0]))
    high = [window for window in windows if _high_throughout(time, ready, level, window.start, window.stop)]
    spans = [(start, settled_after(time, out, stop)) for start, stop, _ in steps]
    counted = [window for window in high
               if not any(window.start < stop - STEP_OPEN and window.stop > start for start, stop in spans)]
    # windows clear of the level's edges but holding out's slew, given for reference and not judged
    slewing = [window for window in high if window not in counted
               and not any(window.start < stop and window.stop > start for start, stop, _ in steps)]
    edge_clear = [window for window in high
                  if not any(window.start < stop and window.stop > start for start, stop, _ in steps)]
    before = [window for window in counted if window.stop <= steps[0][0]]
    if {window.phase for window in before} != {"A", "B"}:
        raise ValueError("no phase A and phase B with ready high before the first step")
    worst = max(counted, key=lambda window: abs(window.mean))
    found = {"vos_max_uv": abs(worst.mean) * 1e6, "worst_at_us": worst.start * 1e6,
             "worst_phase_b": float(worst.phase == "B"),
             "vos_before_uv": max(abs(window.mean) for window in before) * 1e6,
             "ready_low_us": (time[-1] - steps[0][0] - _time_high(time, ready, level, steps[0][0], time[-1])) * 1e6,
             "inject_mv": offset.window_mean(time, injected, counted[0].start, counted[-1].stop) * 1e3,
             "slewing_max_uv": max((abs(window.mean) for window in slewing), default=0.0) * 1e6,
             "guard_events": guard_events(time, flag, ready, level)}

    closings = crossings(time, phase_b, level, rising=True)
    starts_a = crossings(time, phase_a, level, rising=True)
    residuals = []
    for number, (start, stop, change) in enumerate(steps, start=1):
        name = f"step{number}"
        following = steps[number][0] if number < len(steps) else time[-1]
        after = [window for window in counted if window.start >= stop and window.stop <= following]
        if {window.phase for window in after} != {"A", "B"}:
            raise ValueError(f"no phase A and phase B with ready high after the step at {start:g} s")
        found[f"vos_after_{name}_uv"] = max(abs(window.mean) for window in after) * 1e6

        earlier = [window for window in counted if window.stop <= start]
        last = after[-1]
        like = [window for window in earlier if window.phase == last.phase][-1]
        moved = (offset.window_mean(time, out, last.start, last.stop)
                 - offset.window_mean(time, out, like.start, like.stop))
        if abs(moved + change) > STEP_AGREE[0] * abs(change) + STEP_AGREE[1]:
            raise ValueError(f"out moved {moved:g} V over the step at {start:g} s, whose level moved {change:g} V")
        found[f"{name}_mv"] = -change * 1e3
        found[f"{name}_edge_us"] = (stop - start) * 1e6
        closed = closings[closings <= stop]
        if not len(closed):
            raise ValueError(f"the step at {start:g} s ends before any phase B")
        found[f"{name}_end_b_us"] = (stop - closed[-1]) * 1e6
        found[f"{name}_settled_us"] = (spans[number - 1][1] - stop) * 1e6

        # the phase's end from the next phase A, since a guarded phase B opens its switches early
        next_a = starts_a[starts_a > stop]
        inside = [window for window in windows if window.start <= stop < window.stop]
        if not inside or inside[0].phase != "B" or not len(next_a) or next_a[0] - stop > STEP_LAST + STEP_GAP:
            continue
        reference = [window for window in earlier if window.phase == "A"]
        following_a = [window for window in windows if window.start >= stop and window.phase == "A"]
        if not reference or not following_a or not any(window is following_a[0] for window in edge_clear):
            raise ValueError(f"no phase A with ready high on each side of the step at {start:g} s")
        per_mv = (following_a[0].mean - reference[-1].mean) * 1e6 / (-change * 1e3)
        found[f"residual_{name}_per_mv_uv"] = per_mv
        residuals.append(per_mv)
    if residuals:
        chosen = max(residuals, key=abs)
        found["residual_per_mv_uv"] = abs(chosen)
        found["residual_sign"] = float(np.sign(chosen))
    return found


# glitch window: from before the old phase's switches open to after the new phase's close
GLITCH_LEAD = 0.1e-6
GLITCH_TAIL = 3e-6
# phase changes of each kind measured, the last of the run
GLITCH_CHANGES = 3


def glitches(time, out, phase_a, phase_b, ready, level, count=GLITCH_CHANGES):
    """Peak-to-peak of out around each phase change with ready high: {"ab": [...], "ba": [...]} in volts,
    the last few of each kind. A change from A to B is phase B's switches closing, and the window runs
    from GLITCH_LEAD before phase A's switches open to GLITCH_TAIL after phase B's close."""
    found = {}
    for name, old, new in (("ab", phase_a, phase_b), ("ba", phase_b, phase_a)):
        opened = crossings(time, old, level, rising=False)
        closed = crossings(time, new, level, rising=True)
        spans = []
        for close in closed:
            before = opened[opened <= close]
            if not len(before) or close - before[-1] > 1e-6:
                continue
            start, stop = before[-1] - GLITCH_LEAD, close + GLITCH_TAIL
            if start < time[0] or stop > time[-1]:
                continue
            inside = (time >= start) & (time <= stop)
            if min(np.interp([start, stop], time, ready).min(), ready[inside].min()) <= level:
                continue
            spans.append(float(np.ptp(out[inside])))
        if len(spans) < count:
            raise ValueError(f"only {len(spans)} phase changes {name} with ready high, {count} needed")
        found[name] = spans[-count:]
    return found


def glitch_bench(table, vdd):
    """Output glitch at the phase changes of the settled loop, peak to peak, worst of the last few of
    each kind: A to B, B to A, and the worse."""
    time, out, ready, phase_a, phase_b = need(
        table, "time", "v(out)", "v(ready)", "v(xtz.xamp.sa)", "v(xtz.xamp.sb)")
    spans = glitches(time, out, phase_a, phase_b, ready, vdd / 2)
    found = {"glitch_ab_mv": max(spans["ab"]) * 1e3, "glitch_ba_mv": max(spans["ba"]) * 1e3}
    found["glitch_mv"] = max(found["glitch_ab_mv"], found["glitch_ba_mv"])
    found["out_v"] = float(np.mean(out))
    return found


# input noise band: the error amplifier's loops close well below 10 kHz
NOISE_BAND = (0.1, 1e4)
# vref_aux noise that the nulling loops do not track: above their crossovers
VREF_BAND = (5e4, 1e8)
HOLD_CAPACITANCE = 4e-12
BOLTZMANN = 1.380649e-23


def band_rms(frequency, density, low, high):
    """Root of the integrated squared density (V/sqrt(Hz)) from low to high.

    The sweep is logarithmic, so the power is integrated over ln f (S^2 f d ln f) by Simpson's rule,
    with the band's edges interpolated in log frequency and log density."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"the band {low:g} to {high:g} Hz lies outside the sweep")
    if np.any(density <= 0):
        raise ValueError("a noise density is not positive")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    edges = [density_at(frequency, density, point) for point in (low, high)]
    values = np.concatenate([[edges[0]], density[inside], [edges[1]]])
    return float(np.sqrt(integrate.simpson(values ** 2 * grid, x=np.log(grid))))


def density_at(frequency, density, point):
    """Density at one frequency, interpolated in log frequency and log density."""
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"{point:g} Hz lies outside the sweep")
    if np.any(np.asarray(density) <= 0):
        raise ValueError("a noise density is not positive")
    return float(10 ** np.interp(np.log10(point), np.log10(frequency), np.log10(density)))


def noise_bench(tables, temperature):
    """Input noise of each static state (1 kHz and 10 kHz densities, rms over NOISE_BAND), vref_aux's
    noise, and kT/C of one hold plate at the corner's temperature. tables: {"r", "b", "vref_r", "vref_b"}."""
    found = {}
    for state in STATES:
        frequency, density = need(tables[state], "frequency", "inoise_spectrum")
        found[f"en_{state}_1k_nv"] = density_at(frequency, density, 1e3) * 1e9
        found[f"en_{state}_10k_nv"] = density_at(frequency, density, 1e4) * 1e9
        found[f"en_{state}_band_uv"] = band_rms(frequency, density, *NOISE_BAND) * 1e6
        frequency, density = need(tables[f"vref_{state}"], "frequency", "onoise_spectrum")
        found[f"vref_{state}_10k_nv"] = density_at(frequency, density, 1e4) * 1e9
        found[f"vref_{state}_above_50k_uv"] = band_rms(frequency, density, *VREF_BAND) * 1e6
    kelvin = temperature + 273.15
    found["ktc_plate_uv"] = float(np.sqrt(BOLTZMANN * kelvin / HOLD_CAPACITANCE)) * 1e6
    return found


# linear range: the closed-loop input error within this of its value at mid-supply
SWING_ERROR = 100e-6
# the slow parts of the ramp, in V/s of the level source
SWING_SLOW = (50.0, 200.0)
# the slow ramp resampled on this grid; a departure counts once it lasts this many samples, since the
# overload flag's trip kicks the error for a few microseconds inside the range
SWING_GRID = 2e-6
SWING_LASTING = 5


def slow_ramp(time, level):
    """Where the level source moves at the slow ramp rate of the swing bench."""
    slope = np.abs(np.gradient(level, time))
    return (slope > SWING_SLOW[0]) & (slope < SWING_SLOW[1])


def swing_edges(time, level, out, error, vdd, limit=SWING_ERROR):
    """Out levels (low, high) at which the input error, on the slow parts of the level ramp going out from
    mid-supply, departs for good by more than the limit from its value in the quiet stretch at the start."""
    moved = np.nonzero(np.abs(level - level[0]) > 1e-6)[0]
    if not len(moved) or time[moved[0]] - time[0] < 5e-6:
        raise ValueError("no quiet stretch of 5 us before the level source moves")
    quiet = time < time[moved[0]]
    if abs(np.mean(out[quiet]) - vdd / 2) > 0.05:
        raise ValueError("out does not start near mid-supply")
    reference = float(np.mean(error[quiet]))
    slow = slow_ramp(time, level)
    edges = []
    for below in (True, False):
        name = "below" if below else "above"
        index = np.nonzero(slow & ((out < vdd / 2) if below else (out > vdd / 2)))[0]
        if len(index) < 10 or np.any(np.diff(index) != 1):
            raise ValueError(f"no single slow ramp {name} mid-supply")
        grid = np.arange(time[index[0]], time[index[-1]], SWING_GRID)
        level_out = np.interp(grid, time, out)
        departure = np.abs(np.interp(grid, time, error) - reference)
        beyond = departure > limit
        lasting = np.convolve(beyond, np.ones(SWING_LASTING), "valid") == SWING_LASTING
        first = np.nonzero(lasting)[0]
        if not len(first) or first[0] == 0:
            raise ValueError(f"the error does not depart {name} mid-supply within the ramp")
        k = first[0]
        share = (limit - departure[k - 1]) / (departure[k] - departure[k - 1])
        edges.append(float(level_out[k - 1] + share * (level_out[k] - level_out[k - 1])))
    return edges[0], edges[1], reference


def swing_bench(table, vdd):
    """Linear range of out: the out levels at which the closed-loop input error departs by SWING_ERROR from
    its mid-supply value, low (above vss) and high (under vdd), and the error at the stated range's edges."""
    time, level, out, inp, inn = need(table, "time", "v(lev)", "v(out)", "v(inp)", "v(inn)")
    error = inp - inn
    low, high, reference = swing_edges(time, level, out, error, vdd)
    found = {"swing_low_mv": low * 1e3, "swing_high_mv": (vdd - high) * 1e3, "error_mid_uv": reference * 1e6}
    slow = slow_ramp(time, level)
    for name, point, below in (("low", OUT_LOW, True), ("high", vdd - OUT_HEADROOM, False)):
        side = slow & ((out < vdd / 2) if below else (out > vdd / 2))
        order = np.argsort(out[side])
        found[f"error_{name}_edge_uv"] = (float(np.interp(point, out[side][order], error[side][order])) - reference) * 1e6
    return found
