"""The datasheet's plots, from the run folders that signoff leaves (ROOT/spec/BENCH/RUN)."""

import argparse
import csv
from pathlib import Path

import numpy as np

from . import figures, loop, offset, waves
from .edges import crossings

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
NETLIST = "core extracted, other blocks schematic"
STATES = {"r": "state R", "b": "static phase B"}
SWEEP_HEADER = ["injected_mv", "phase", "transistor_uv", "model_uv"]
RECORD_NOTE = "# from the real-number model of the nulling loop, not from transistors"
RECORD_HEADERS = {"model_settling.csv": ["cycle", "phase_a_uv", "phase_b_uv"], "model_drift.csv": ["time_us", "offset_uv"],
                  "model_step.csv": ["time_us", "command_v", "out_v", "phase_b", "guard_events", "offset_uv",
                                     "offset_unguarded_uv"]}
# the step record's plot: out around each step's end, the offset from a cycle before it to four after, us
STEP_NEAR = (-1.0, 1.5)
STEP_SPAN = (-25.0, 85.0)
# 800 x 500 pixels
SIZE = (8, 5)
DPI = 100


class PlotError(ValueError):
    pass


def folder(root, bench, run):
    path = Path(root) / "spec" / bench / run
    if not path.is_dir():
        raise PlotError(f"{path}: no run folder")
    return path


def read_figures(path):
    """{name: value} from a post script's log of 'name = number' lines."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such log")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals or not name.strip():
                raise ValueError
            found[name.strip()] = float(value)
        except ValueError:
            raise PlotError(f"{path}:{number}: not a line of name = number") from None
    if not found:
        raise PlotError(f"{path}: no figures")
    return found


def read_sweep(path):
    """The model bench's sweep: {phase: (injected_mv, transistor_uv, model_uv)}, each sorted by injection."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no model sweep; run the model bench at this corner first")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [word.strip() for word in rows[0]] != SWEEP_HEADER:
        raise PlotError(f"{path}: the header is not {','.join(SWEEP_HEADER)}")
    points = {}
    for number, row in enumerate(rows[1:], start=2):
        if not any(word.strip() for word in row):
            continue
        try:
            if len(row) != 4:
                raise ValueError
            injected, transistor, model = float(row[0]), float(row[2]), float(row[3])
            phase = row[1].strip().upper()
            if phase not in ("A", "B") or not np.all(np.isfinite([injected, transistor, model])):
                raise ValueError
        except ValueError:
            raise PlotError(f"{path}:{number}: not a row of injection, phase A or B, and two offsets") from None
        points.setdefault(phase, []).append((injected, transistor, model))
    if set(points) != {"A", "B"} or min(len(each) for each in points.values()) < 2:
        raise PlotError(f"{path}: needs two or more points of each phase")
    return {phase: tuple(np.array(column) for column in zip(*sorted(each))) for phase, each in points.items()}


def read_record(path):
    """One of the model's long records: its columns as arrays, after its note and header."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no model record; run benches/model.py records on a model run's folder first")
    lines = path.read_text().splitlines()
    header = RECORD_HEADERS.get(path.name)
    if header is None:
        raise PlotError(f"{path}: not a record of the model")
    if len(lines) < 2 or lines[0] != RECORD_NOTE or lines[1].split(",") != header:
        raise PlotError(f"{path}: does not start with the model's note and the header {','.join(header)}")
    values = []
    for number, line in enumerate(lines[2:], start=3):
        try:
            row = [float(word) for word in line.split(",")]
            if len(row) != len(header) or not np.all(np.isfinite(row)):
                raise ValueError
        except ValueError:
            raise PlotError(f"{path}:{number}: not a row of {len(header)} numbers") from None
        values.append(row)
    if len(values) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return tuple(np.array(column) for column in zip(*values))


def supply(path):
    """The corner's vdd, from the deck that signoff ran there."""
    deck = Path(path) / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck}: no deck")
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise PlotError(f"{deck}: no .param vdd line")


def _figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def _save(figure, path, title, label):
    figure.suptitle(f"{title}\n{label}; {NETLIST}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    import matplotlib.pyplot as pyplot
    pyplot.close(figure)


def model_sweep(root, output, label):
    figure, axes = _figure(1, 2, sharey=True)
    for corner in CORNERS:
        sweep = read_sweep(folder(root, "model", corner) / "model_sweep.csv")
        for axis, phase in zip(axes, ("A", "B")):
            injected, transistor, model = sweep[phase]
            axis.plot(injected, transistor, "o", color=COLOURS[corner], label=f"{corner} transistors")
            axis.plot(injected, model, "-", color=COLOURS[corner], label=f"{corner} model")
    for axis, phase in zip(axes, ("A", "B")):
        axis.set_title(f"phase {phase}", fontsize=9)
        axis.set_xlabel("injected offset (mV)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("offset after auto-zero (uV)")
    axes[1].legend(fontsize=7, ncol=2)
    _save(figure, output, "Offset against injected offset, model and transistors", label)


def model_records(root, output, label):
    """The model's settling over 50 cycles and its drift with the clock stopped; model only."""
    cycles, phase_a, phase_b = read_record(Path(root) / "model_settling.csv")
    moments, drift = read_record(Path(root) / "model_drift.csv")
    figure, axes = _figure(1, 2)
    axes[0].semilogy(cycles, np.abs(phase_a), "o-", markersize=3, label="phase A")
    axes[0].semilogy(cycles, np.abs(phase_b), "s-", markersize=3, label="phase B")
    axes[0].axhline(100, color="grey", linestyle=":", label="100 uV")
    axes[0].set_xlabel("cycles after en (the first three 40 us long)")
    axes[0].set_ylabel("|offset|, phase window mean (uV)")
    axes[0].set_title("settling, 20 mV injected", fontsize=9)
    axes[1].plot(moments / 1e3, drift)
    axes[1].set_xlabel("time after the clock stops (ms)")
    axes[1].set_ylabel("offset (uV)")
    axes[1].set_title("drift with the clock stopped in phase A", fontsize=9)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Long records of the real-number model\n{label}; model, not transistors", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    import matplotlib.pyplot as pyplot
    pyplot.close(figure)


def model_step(root, output, label):
    """Out stepped with ready high in the model, with the guard and without: out and its command
    around each step's end, and the phase mean offset before and after it; model only."""
    moments, command, out, phase_b, events, guarded, unguarded = read_record(Path(root) / "model_step.csv")
    try:
        steps = figures.level_steps(moments * 1e-6, command)
    except ValueError as error:
        raise PlotError(f"{Path(root) / 'model_step.csv'}: {error}") from None
    trips = moments[1:][np.diff(events) > 0]
    figure, axes = _figure(2, len(steps), squeeze=False)
    for column, (start, stop, change) in enumerate(steps):
        end = stop * 1e6
        top, bottom = axes[:, column]
        near = (moments > end + STEP_NEAR[0]) & (moments < end + STEP_NEAR[1])
        before = float(np.interp(start * 1e6, moments, out))
        shift = moments[near] - end
        top.plot(shift, (command[near] - before) * 1e3, label="command")
        top.plot(shift, (out[near] - before) * 1e3, label="out")
        top.fill_between(shift, 0, change * 1e3, where=phase_b[near] > 0.5, color="grey", alpha=0.15,
                         label="phase B switches closed")
        for trip in trips[(trips > end + STEP_NEAR[0]) & (trips < end + STEP_NEAR[1])]:
            top.axvline(trip - end, color="tab:red", linestyle=":", label="guard")
        top.set_title(f"out stepped {change * 1e3:+.4g} mV", fontsize=9)
        top.set_xlabel("time from the step's end (us)")
        top.set_ylabel("out less its level before (mV)")
        span = (moments > end + STEP_SPAN[0]) & (moments < end + STEP_SPAN[1])
        bottom.plot(moments[span] - end, guarded[span], label="guarded")
        bottom.plot(moments[span] - end, unguarded[span], "--", label="unguarded")
        # the phase that holds the edge also holds the main loop's tracking error
        settled = span & ((moments < end - 10) | (moments > end + 1))
        values = np.concatenate([guarded[settled], unguarded[settled]])
        if len(values):
            low, high = min(values.min(), 0.0), max(values.max(), 0.0)
            bottom.set_ylim(low - 0.1 * (high - low) - 1, high + 0.1 * (high - low) + 1)
        bottom.set_xlabel("time from the step's end (us)")
        bottom.set_ylabel("offset, phase window mean (uV)")
        for axis in (top, bottom):
            axis.grid(True, alpha=0.3)
    axes[0, 0].legend(fontsize=7)
    axes[1, 0].legend(fontsize=7)
    figure.suptitle(f"Out stepped with ready high, phase-B guard on and off, 20 mV injected\n{label}; model, "
                    "not transistors", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    import matplotlib.pyplot as pyplot
    pyplot.close(figure)


def _ac(root, corner, common_mode):
    path = folder(root, "ac", f"{corner}_vcm_{common_mode}")
    return waves.read(path / "ac_input.txt"), waves.read(path / "ac_supply.txt")


def open_loop(root, output, label, common_mode="0.0"):
    figure, (gain_axis, phase_axis) = _figure(2, 1, sharex=True)
    for corner in CORNERS:
        input_table, _ = _ac(root, corner, common_mode)
        frequency = waves.need(input_table, "frequency")[0].real
        for state, style in (("r", "-"), ("b", "--")):
            out, inverting = waves.need(input_table, f"v(out{state})", f"v(inn{state})")
            gain = -out / inverting
            name = f"{corner}, {STATES[state]}"
            gain_axis.semilogx(frequency, loop.decibels(gain), style, color=COLOURS[corner], label=name)
            phase_axis.semilogx(frequency, loop.unwrapped_phase(gain), style, color=COLOURS[corner])
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.set_ylim(-40, 180)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend(fontsize=7, ncol=2)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    _save(figure, output, f"Open-loop gain and phase into 10 pF, common mode {common_mode} V", label)


def psrr(root, output, label, common_mode="0.0"):
    figure, axis = _figure()
    for corner in CORNERS:
        input_table, supply_table = _ac(root, corner, common_mode)
        frequency = waves.need(input_table, "frequency")[0].real
        for state, style in (("r", "-"), ("b", "--")):
            out, inverting = waves.need(input_table, f"v(out{state})", f"v(inn{state})")
            supply = waves.need(supply_table, f"v(out{state})")[0] / waves.need(supply_table, "v(vdd)")[0]
            axis.semilogx(frequency, loop.decibels(-out / inverting / supply), style, color=COLOURS[corner],
                          label=f"{corner}, {STATES[state]}")
    axis.set_xlim(1, 1e7)
    axis.set_ylim(0, 140)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR from vdd (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    _save(figure, output, f"PSRR from vdd, common mode {common_mode} V", label)


def settling(root, output, label, corner="tt"):
    table = waves.read(folder(root, "offset", corner) / "offset.txt")
    time, inp, inn, injected, enable, clock, phase_a, phase_b = waves.need(
        table, "time", "v(inp)", "v(inn)", "injected", "v(en)", "v(clk)", "v(xamp.sa)", "v(xamp.sb)")
    level = (np.max(clock) + np.min(clock)) / 2
    period = float(np.median(np.diff(crossings(time, clock, level, rising=True))))
    rises, falls = crossings(time, enable, level, rising=True), crossings(time, enable, level, rising=False)
    if not len(rises):
        raise PlotError("the offset run never enables")
    figure, axis = _figure()
    for rise in rises:
        later = falls[falls > rise]
        stop = later[0] if len(later) else time[-1]
        windows = offset.measure(time, inp - inn, offset.phase_windows(time, phase_a, phase_b, level, rise, stop))
        sign = "+20 mV" if np.interp((rise + stop) / 2, time, injected) > 0 else "-20 mV"
        for phase, marker in (("A", "o"), ("B", "s")):
            own = [window for window in windows if window.phase == phase]
            cycles = [(window.start - rise) / (2 * period) for window in own]
            axis.semilogy(cycles, [abs(window.mean) * 1e6 for window in own], marker + "-", markersize=4,
                          label=f"{sign} injected, phase {phase}")
    axis.axhline(100, color="grey", linestyle=":", label="100 uV")
    axis.set_xlabel("time after en rises, in plain auto-zero cycles of 20 us")
    axis.set_ylabel("|offset|, phase window mean (uV)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    _save(figure, output, f"Offset after enable, {corner}", label)


def swing(root, output, label):
    figure, (low_axis, high_axis) = _figure(1, 2, sharey=True)
    for corner in CORNERS:
        path = folder(root, "swing", corner)
        vdd = supply(path)
        time, level, out, inp, inn = waves.need(
            waves.read(path / "swing.txt"), "time", "v(lev)", "v(out)", "v(inp)", "v(inn)")
        slow = figures.slow_ramp(time, level)
        quiet = time < time[np.nonzero(np.abs(level - level[0]) > 1e-6)[0][0]]
        error = (inp - inn - np.mean((inp - inn)[quiet])) * 1e6
        for axis, side, distance in ((low_axis, out < vdd / 2, out), (high_axis, out > vdd / 2, vdd - out)):
            chosen = slow & side
            order = np.argsort(distance[chosen])
            axis.plot(distance[chosen][order] * 1e3, error[chosen][order], ".", markersize=2,
                      color=COLOURS[corner], label=corner)
    for axis, edge, name in ((low_axis, figures.OUT_LOW, "out above vss (mV)"),
                             (high_axis, figures.OUT_HEADROOM, "out under vdd (mV)")):
        for limit in (-figures.SWING_ERROR * 1e6, figures.SWING_ERROR * 1e6):
            axis.axhline(limit, color="grey", linestyle=":")
        axis.axvline(edge * 1e3, color="grey", linestyle="--", label="edge of the stated range")
        axis.set_xlim(0, 300)
        axis.set_xlabel(name)
        axis.grid(True, alpha=0.3)
    low_axis.set_ylim(-300, 300)
    low_axis.set_ylabel("input error less its mid-supply value (uV)")
    high_axis.legend(fontsize=7, markerscale=4)
    _save(figure, output, "Output swing, state R, noise gain 2, 10 pF, 0.1 mV/us ramp", label)


def supply_current(root, output, label):
    figure, axis = _figure()
    values = [read_figures(folder(root, "function", corner) / "post.log")["idd_ua"] for corner in CORNERS]
    axis.bar(CORNERS, values, color=[COLOURS[corner] for corner in CORNERS])
    for place, value in enumerate(values):
        axis.text(place, value + 2, f"{value:.1f}", ha="center", fontsize=8)
    axis.axhline(180, color="grey", linestyle=":", label="specification, typical: 180 uA")
    axis.set_ylabel("supply current after ready (uA)")
    axis.set_ylim(0, 200)
    axis.legend(fontsize=7)
    _save(figure, output, "Supply current, whole circuit with the sequencer", label)


def overload(root, output, label):
    # signoff run names the case with integers, signoff sim with the values as given
    names = ("tt_overload_case_1_rail_1", "tt_overload_case_1.0_rail_1.0")
    found = [Path(root) / "spec" / "windup" / name for name in names if (Path(root) / "spec" / "windup" / name).is_dir()]
    if not found:
        raise PlotError(f"{Path(root) / 'spec' / 'windup'}: no run of case 1, rail 1 at tt")
    table = waves.read(found[0] / "windup.txt")
    time, inp, inn, out, ready, phase_b = waves.need(
        table, "time", "v(inp)", "v(inn)", "v(out)", "v(ready)", "v(xtz.xamp.sb)")
    figure, (out_axis, error_axis) = _figure(2, 1, sharex=True)
    micro = time * 1e6
    out_axis.plot(micro, out, label="out")
    out_axis.plot(micro, ready / np.max(ready) * 1.9, label="ready (scaled)", alpha=0.7)
    out_axis.plot(micro, phase_b / np.max(phase_b) * 0.3, label="phase B switch (scaled)", alpha=0.7)
    out_axis.set_ylabel("V")
    out_axis.legend(fontsize=7)
    error_axis.plot(micro, (inp - inn) * 1e3)
    error_axis.set_ylim(-1, 1)
    error_axis.set_ylabel("inp - inn (mV)")
    error_axis.set_xlabel("time (us)")
    for axis in (out_axis, error_axis):
        axis.grid(True, alpha=0.3)
    error_axis.set_xlim(150, micro[-1])
    _save(figure, output, "Overload recovery, out to vdd for 3 us inside phase B, tt", label)


def glitch(root, output, label, corner="tt"):
    figure, axes = _figure(1, 2, sharey=True)
    for gain, colour in (("2", "tab:blue"), ("10", "tab:red")):
        table = waves.read(folder(root, f"glitch_gain{gain}", corner) / "glitch.txt")
        time, out, phase_a, phase_b = waves.need(table, "time", "v(out)", "v(xtz.xamp.sa)", "v(xtz.xamp.sb)")
        level = (np.max(phase_a) + np.min(phase_a)) / 2
        for axis, name, new in zip(axes, ("A to B", "B to A"), (phase_b, phase_a)):
            closed = crossings(time, new, level, rising=True)
            if not len(closed):
                raise PlotError(f"no phase change {name} in the glitch run at noise gain {gain}")
            close = closed[-1]
            chosen = (time > close - 0.5e-6) & (time < close + figures.GLITCH_TAIL)
            before = (time > close - 0.5e-6) & (time < close - 0.2e-6)
            axis.plot((time[chosen] - close) * 1e6, (out[chosen] - np.mean(out[before])) * 1e3, color=colour,
                      label=f"noise gain {gain}")
            axis.set_title(f"phase change {name}, last of the run", fontsize=9)
    for axis in axes:
        axis.set_xlabel("time after the new phase's switches close (us)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("out less its level before the change (mV)")
    axes[1].legend(fontsize=7)
    _save(figure, output, f"Output glitch at the phase changes, {corner}, 0 V common mode, 10 pF", label)


# each plot and the run it reads: the whole signoff run, or the datasheet benches' run
PLOTS = {"offset_model.png": (model_sweep, "run"), "open_loop.png": (open_loop, "run"), "psrr.png": (psrr, "run"),
         "settling.png": (settling, "run"), "supply_current.png": (supply_current, "run"),
         "overload.png": (overload, "run"), "swing.png": (swing, "sheet"), "glitch.png": (glitch, "sheet"),
         "model_records.png": (model_records, "records"), "model_step.png": (model_step, "records")}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="writes the datasheet's plots from the runs' folders")
    parser.add_argument("run", help="a whole run's folder, such as build/signoff/telzero")
    parser.add_argument("sheet", help="the datasheet benches' run folder, such as build/signoff/telzero.sheet")
    parser.add_argument("records", help="the folder of the model's long records, such as build/signoff/telzero/spec/model/tt")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--label", nargs=3, metavar=("RUN", "SHEET", "RECORDS"), help="the runs named in the titles")
    parser.add_argument("--only", nargs="*", choices=sorted(PLOTS), help="some plots")
    options = parser.parse_args(arguments)
    roots = {"run": options.run, "sheet": options.sheet, "records": options.records}
    labels = dict(zip(roots, options.label)) if options.label else {
        "run": f"signoff run, {options.run}", "sheet": f"signoff sim, {options.sheet}",
        "records": f"parameters of {options.records}"}
    Path(options.output).mkdir(parents=True, exist_ok=True)
    for name in options.only or PLOTS:
        plot, source = PLOTS[name]
        plot(roots[source], Path(options.output) / name, labels[source])
        print(f"wrote {Path(options.output) / name}")


if __name__ == "__main__":
    main()
