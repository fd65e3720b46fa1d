"""Parameters of the real-number model of the nulling loop from block runs, and the comparison of the
model's offsets with the transistors' over the injected-offset sweep."""

import math
import warnings
from pathlib import Path

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit

from . import figures as bench_figures
from . import loop, offset
from .edges import crossings
from .waves import WaveError, need, read

# the model's plusargs, in the model's units
NAMES = ("b_m", "b_n", "a_n", "a_m", "noise_gain", "tau_a_us", "tau_b_us", "c_a_pf", "c_b_pf", "c_out_a_ff",
         "c_out_b_ff", "q_a_fc", "q_b_fc", "leak_a_fa", "leak_b_fa", "vos_m_uv", "vos_n_uv", "off_a_mv",
         "off_b_mv", "on_a_mv", "on_b_mv", "rest_a_mv", "rest_b_mv", "gap_ns", "open_ns", "kick_a_uv",
         "kick_b_uv", "start_a_pvs", "start_b_pvs", "gap_a_pvs", "gap_b_pvs")
# measured at each sweep point; the rest once a corner
POINT_NAMES = ("b_m", "a_n", "a_m", "tau_a_us", "tau_b_us", "q_a_fc", "q_b_fc", "leak_a_fa", "leak_b_fa",
               "off_a_mv", "off_b_mv", "on_a_mv", "on_b_mv", "gap_ns", "open_ns", "kick_a_uv", "kick_b_uv",
               "start_a_pvs", "start_b_pvs", "gap_a_pvs", "gap_b_pvs")
# the main loop, the phase-B update's limit and the guard, in the model's units: set at tt, not
# fitted by the model bench, whose sweep has no step and no guard event
LOOP_NAMES = ("ugb_mhz", "slew_v_us", "slew_b_mv_us", "guard_lo_mv", "guard_hi_mv", "guard_blank_us",
              "guard_delay_ns")
LOOP_TT = {
    # unity-gain bandwidth into 10 pF at tt, whole run of 4fb2c6f (datasheet)
    "ugb_mhz": 3.10,
    # out's steepest rise in the step bench at tt, 0.6 V with 100 ns edges
    "slew_v_us": 1.69,
    # fitted to the step bench at tt, 0.6 V with 100 ns edges ending 0.7 us before phase B ends,
    # unguarded: 4419 uV (step row, whole run of 4fb2c6f), 4412 uV in the model. Not fitted but
    # checked: 10 mV ending 0.5 and 0.2 us before, -5.81 and -5.22 uV/mV in the model against -5.6
    # and -5.3 (doc/step_sweep.md; row step_residual 5.62 at tt)
    "slew_b_mv_us": 67.0,
    # the guard block at tt: thresholds 25 and 33 mV (operating points of the block, 24 to 26 and 32
    # to 34 mV over the corners), blank 0.53 us from sb and 17 ns from a 3 mV/ns crossing to the flag
    # (benches/guard.py with 12.5 and 27 mV, the same circuit with smaller threshold currents)
    "guard_lo_mv": 25.0,
    "guard_hi_mv": 33.0,
    "guard_blank_us": 0.53,
    "guard_delay_ns": 17.0,
}
# the guard off: thresholds that no move in range reaches
UNGUARDED = LOOP_TT | {"guard_lo_mv": 1e6, "guard_hi_mv": 1e6}

# the main loop's recovery from the switch edges, and the return of the charge that moved inside an
# off output branch, are over within this of a phase start: at ff_hot CB stays flat for 1.5 us
# after its closing, and a fit from 2 us still leaves 2.4 uV rms
RECOVERY_S = 3e-6
# a reference level in inp - inn is its mean over this before the reference instant: in phase a
# the simulator rings from step to step at inp by some 10 uV, which a mean over whole steps cancels
REFERENCE_S = 1e-6
# a hold's fitted time constant is its loop's when it is known to this share and within this factor
# of the crossover's; otherwise the hold moves too little after the recovery to show it
TAU_SPREAD = 0.05
TAU_FACTOR = 1.5
# a hold further than this rms from its fitted settling, 0.5 uV at the input through B_M, is no one
# exponential
SETTLING_RMS_V = 2e-6
# samples of a settling fit, evenly in time, so that each stretch of the run weighs by its length
FIT_SAMPLES = 500
SWEEP_MV = (-20, -10, 0, 10, 20)
# droop is quoted over one hold, a clock period
HOLD_S = 10e-6


def suffix(millivolts):
    if millivolts == 0:
        return ""
    return f"_{'n' if millivolts < 0 else 'p'}{abs(millivolts):g}"


def read_point(path):
    """{name: value} of an operating point written by wrdata: a header and exactly one row."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such table")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) != 2:
        raise WaveError(f"{path}: expected a header and one row, found {len(lines)} lines")
    names = lines[0].split()
    try:
        values = [float(word) for word in lines[1].split()]
    except ValueError:
        raise WaveError(f"{path}: not a row of numbers") from None
    if len(values) != len(names) or not all(math.isfinite(value) for value in values):
        raise WaveError(f"{path}: {len(values)} values under {len(names)} names, or one not finite")
    return {name.lower(): value for name, value in zip(names, values)}


def _low(numerator, denominator, what):
    """Real part of a ratio of two responses at the lowest frequency, which must be positive."""
    ratio = complex(np.asarray(numerator)[0] / np.asarray(denominator)[0])
    if not ratio.real > 0:
        raise ValueError(f"{what} is {ratio:.4g} at dc: its sign is wrong")
    return ratio.real


def loop_gain(voltage_table, current_table, driving, loaded, probe):
    """(dc loop gain, crossover in Hz) by double injection at a cut, as the nulling bench measures;
    a loop with positive dc feedback or none fails."""
    frequency = need(voltage_table, "frequency")[0].real
    if not np.array_equal(frequency, need(current_table, "frequency")[0].real):
        raise ValueError("the two injections differ in frequency")
    forward, back = need(voltage_table, driving, loaded)
    current = -need(current_table, probe)[0]
    gain = loop.double_injection((forward, back), (current, np.ones_like(current)))
    crossing, _ = loop.margin(frequency, gain)
    if crossing is None:
        raise ValueError(f"the loop at {loaded} has positive dc feedback or never crosses unity")
    return float(gain[0].real), float(crossing)


def time_constant_us(crossing_hz):
    return 1e6 / (2 * math.pi * crossing_hz)


def capacitance(table, source):
    """Capacitance in F seen by a 1 V ac source from the current that it delivers at the first frequency."""
    frequency = need(table, "frequency")[0].real[0]
    current = need(table, source)[0][0]
    # ngspice's current runs into the source's positive node, against the charging current
    value = -current.imag / (2 * math.pi * frequency)
    if not value > 0:
        raise ValueError(f"{source} sees {value:.4g} F")
    return value


def states(run):
    """Parameters from static phase a, state r and the capacitance runs."""
    run = Path(run)
    operating = read_point(run / "states_op.txt")
    voltage, current = read(run / "phase_a_voltage.txt"), read(run / "phase_a_current.txt")
    gain, crossing = loop_gain(voltage, current, "v(namp_a)", "v(nout_a_a)", "i(vza)")
    held = need(voltage, "v(ca_p_a)")[0] - need(voltage, "v(ca_n_a)")[0]
    product = _low(need(voltage, "v(namp_a)")[0], -held, "A_N B_N")
    return {
        "a_n_b_n": product,
        "t0_a": gain,
        "fc_a_khz": crossing / 1e3,
        "tau_a_loop_us": time_constant_us(crossing),
        "held_a_uv": (operating["v(ca_p_a)"] - operating["v(ca_n_a)"]) * 1e6,
        "vos_raw_uv": (operating["v(inpr)"] - operating["v(innr)"]) * 1e6,
        "rest_a_mv": (operating["v(nout_a_r)"] - operating["v(vref_aux_r)"]) * 1e3,
        "rest_b_mv": (operating["v(nout_b_r)"] - operating["v(vref_aux_r)"]) * 1e3,
        "c_out_a_ff": capacitance(read(run / "capacitance_out_a.txt"), "i(vout_a)") * 1e15,
        "c_out_b_ff": capacitance(read(run / "capacitance_out_b.txt"), "i(vout_b)") * 1e15,
        "c_a_pf": capacitance(read(run / "capacitance_ca.txt"), "i(vca_p)") * 1e12,
        "c_b_pf": capacitance(read(run / "capacitance_cb.txt"), "i(vcb_p)") * 1e12,
    }


def point(run, noise_gain):
    """Parameters of a static phase b at one injection: the nulling gain and the phase-b loop from the
    cut nout_b, the main gain and B_M from the instance whose loops are open at low frequency."""
    run = Path(run)
    operating = read_point(run / "point_op.txt")
    voltage, current = read(run / "point_voltage.txt"), read(run / "point_current.txt")
    gain, crossing = loop_gain(voltage, current, "v(namp_b)", "v(nout_b_b)", "i(vzb)")
    difference = need(voltage, "v(inpb)")[0] - need(voltage, "v(innb)")[0]
    main, auxiliary = read(run / "point_main.txt"), read(run / "point_auxiliary.txt")
    main_gain = _low(need(main, "v(outm)")[0], -need(main, "v(innm)")[0], "A_M")
    held = need(auxiliary, "v(cb_p_m)")[0] - need(auxiliary, "v(cb_n_m)")[0]
    return {
        "a_n": _low(need(voltage, "v(namp_b)")[0], difference, "A_N"),
        "a_m": main_gain,
        "b_m": _low(need(auxiliary, "v(outm)")[0], held, "A_M B_M") / main_gain,
        "t0_b": gain,
        "fc_b_khz": crossing / 1e3,
        "tau_b_loop_us": time_constant_us(crossing),
        "held_b_mv": (operating["v(cb_p_b)"] - operating["v(cb_n_b)"]) * 1e3,
        "out_b_mv": (operating["v(nout_b_b)"] - operating["v(vref_aux_b)"]) * 1e3,
    }


def _one(times, near, what, tolerance=2e-6):
    """The one crossing within tolerance of near."""
    close = times[np.abs(times - near) < tolerance]
    if len(close) != 1:
        raise ValueError(f"{len(close)} {what} near {near * 1e6:g} us, expected one")
    return float(close[0])


def _exponential(moment, level, step, tau):
    return level + step * np.exp(-moment / tau)


def settling(time, value, origin, start, stop, tau_loop, what="the hold"):
    """(level, step, time constant, fitted) of value = level + step exp(-(t - origin) / tau) by least
    squares over [start, stop]; level + step is the settling extrapolated back to origin. The time
    constant is fitted too where the fit shows the loop's: known to TAU_SPREAD and within
    TAU_FACTOR of tau_loop, the crossover's. Where the value moves too little after the recovery
    for that, tau_loop is kept and fitted is False. Either fit that leaves more than SETTLING_RMS_V
    rms fails: no one exponential describes the value there."""
    if not time[0] <= origin <= start < stop <= time[-1]:
        raise ValueError(f"the settling of {what} from {start * 1e6:g} to {stop * 1e6:g} us lies outside the run")
    moments = np.linspace(start, stop, FIT_SAMPLES)
    sample = np.interp(moments, time, value)
    found = _free_settling(moments - origin, sample, tau_loop)
    fitted = found is not None and 1 / TAU_FACTOR < found[2] / tau_loop < TAU_FACTOR
    if not fitted:
        shape = np.column_stack([np.ones_like(moments), np.exp(-(moments - origin) / tau_loop)])
        found = (*np.linalg.lstsq(shape, sample, rcond=None)[0], tau_loop)
    left = sample - _exponential(moments - origin, *found)
    rms = math.sqrt(np.mean(left ** 2))
    if not rms < SETTLING_RMS_V:
        raise ValueError(f"{what} from {start * 1e6:g} to {stop * 1e6:g} us is no one exponential: "
                         f"{rms * 1e6:.3g} uV rms off the fit with {found[2] * 1e6:.3g} us")
    return float(found[0]), float(found[1]), float(found[2]), fitted


def _free_settling(moments, sample, tau_guess):
    """(level, step, time constant) fitted to sample at moments from the origin, or None where the fit
    does not converge or leaves its time constant unknown to TAU_SPREAD or longer than the span."""
    span, final, scale = moments[-1], sample[-1], np.ptp(sample)
    if not scale > 0:
        return None
    # fitted in units of the span and of the value's range, where every parameter is near 1
    moments, sample = moments / span, (sample - final) / scale
    guess = (0.0, sample[0] * math.exp(moments[0] * span / tau_guess), tau_guess / span)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", OptimizeWarning)
            (level, step, tau), covariance = curve_fit(_exponential, moments, sample, p0=guess)
    except (RuntimeError, OptimizeWarning):
        return None
    if not 0 < tau < 1 or not math.sqrt(covariance[2, 2]) / tau < TAU_SPREAD:
        return None
    return final + level * scale, step * scale, tau * span


def phase_change(path, vdd, shared, changes_us, found):
    """Switch charge, droop, each nulling output's moves while it is off and as it is handed the
    current again, each hold's settling and the kick onto it at its phase start, the areas of the
    main loop's glitches at the switch edges, and the switch timing, from a run that changes from b
    to a at changes_us[0], to b at changes_us[1] and back to a at changes_us[2]. found holds this
    point's b_m, a_m, tau_b_loop_us and noise_gain, shared the capacitances and tau_a_loop_us."""
    table = read(path)
    (time, inp, inn, request_a, request_b, switch_a, switch_b, out_a, out_b, reference, ca_p, ca_n, cb_p,
     cb_n) = need(table, "time", "v(inp)", "v(inn)", "v(phi_a)", "v(phi_b)", "v(xamp.sa)", "v(xamp.sb)",
                  "v(xamp.nout_a)", "v(xamp.nout_b)", "v(xamp.vref_aux)", "v(xamp.ca_p)", "v(xamp.ca_n)",
                  "v(xamp.cb_p)", "v(xamp.cb_n)")
    first, second, third = (moment * 1e-6 for moment in changes_us)
    level = vdd / 2
    held_a, held_b, difference = ca_p - ca_n, cb_p - cb_n, inp - inn
    nulling_a, nulling_b = out_a - reference, out_b - reference

    def at(series, moment):
        if not time[0] <= moment <= time[-1]:
            raise ValueError(f"{moment * 1e6:g} us lies outside the run")
        return float(np.interp(moment, time, series))

    a_opens = _one(crossings(time, switch_a, level, rising=False), second, "openings of phase a")
    b_opens = _one(crossings(time, switch_b, level, rising=False), third, "openings of phase b")
    b_held = _one(crossings(time, switch_b, level, rising=False), first, "openings of phase b")
    a_closes_first = _one(crossings(time, switch_a, level, rising=True), first, "closings of phase a")
    a_closes = _one(crossings(time, switch_a, level, rising=True), third, "closings of phase a")
    b_closes = _one(crossings(time, switch_b, level, rising=True), second, "closings of phase b")
    a_starts_first = _one(crossings(time, switch_a, 0.1 * vdd, rising=True), first, "starts of phase a")
    a_starts = _one(crossings(time, switch_a, 0.1 * vdd, rising=True), third, "starts of phase a")
    b_starts = _one(crossings(time, switch_b, 0.1 * vdd, rising=True), second, "starts of phase b")
    a_requested = _one(crossings(time, request_a, level, rising=False), second, "falls of phi_a")
    b_requested = _one(crossings(time, request_b, level, rising=False), third, "falls of phi_b")

    # the loop still tracks 5 ns before the request falls; 300 ns after the opening the other
    # phase has started and the outputs have moved, so their coupling through the open switch is included
    before, after = 5e-9, 300e-9
    c_a, c_b = shared["c_a_pf"] * 1e-12, shared["c_b_pf"] * 1e-12
    step_a = at(held_a, a_opens + after) - at(held_a, second - before)
    step_b = at(held_b, b_opens + after) - at(held_b, third - before)
    droop_a = (at(held_a, third - before) - at(held_a, a_opens + after)) / (third - before - a_opens - after)
    droop_b = (at(held_b, second - before) - at(held_b, b_held + after)) / (second - before - b_held - after)

    # an output leaves its hold's level as its switch opens and its branch turns off, settles off
    # for the other phase, and moves again as its branch is handed the current back
    off_a = at(nulling_a, third - before) - at(nulling_a, second - before)
    on_a = at(nulling_a, a_starts - 1e-9) - at(nulling_a, third - before)
    off_b = at(nulling_b, second - before) - at(nulling_b, first - before)
    on_b = at(nulling_b, b_starts - 1e-9) - at(nulling_b, second - before)

    # a hold's start: its output's share, then its loop's exponential, fitted from the end of the
    # main loop's recovery to the end of the phase and extrapolated back to the closing; what else
    # the hold took at the start is the kick
    def start(held, nulling, closes, starts, begin, end, c_hold, c_out, tau_loop, what):
        final, step, tau, fitted = settling(time, held, closes, closes + RECOVERY_S, end, tau_loop, what)
        left = at(held, begin)
        brought = at(nulling, starts - 1e-9)
        kick = final + step - left - c_out / (c_out + c_hold) * (brought - left)
        return kick, tau, fitted, final, step

    kick_a, tau_a, fitted_a, _, _ = start(held_a, nulling_a, a_closes_first, a_starts_first, first - before, second - before,
                                c_a, shared["c_out_a_ff"] * 1e-15, shared["tau_a_loop_us"] * 1e-6, "CA in phase a")
    kick_b, tau_b, fitted_b, final_b, step_b_start = start(held_b, nulling_b, b_closes, b_starts, second - before,
                                                   third - before, c_b, shared["c_out_b_ff"] * 1e-15,
                                                   found["tau_b_loop_us"] * 1e-6, "CB in phase b")
    # the hold that the model has in phase b
    settling_b = final_b + step_b_start * np.exp(-np.clip(time - b_closes, 0, None) / tau_b)

    # what the model's hold does not explain of inp - inn, as an area
    main_share = found["a_m"] / (found["a_m"] + found["noise_gain"])

    def steady(series, moment):
        return offset.window_mean(time, series, moment - REFERENCE_S, moment)

    def glitch(begin, end, reference_time, hold=held_b):
        explained = steady(difference, reference_time) - main_share * found["b_m"] * (
            hold - steady(hold, reference_time))
        rest = difference - explained
        return offset.window_mean(time, rest, begin, end) * (end - begin)

    return {
        "q_a_fc": step_a * c_a * 1e15,
        "q_b_fc": step_b * c_b * 1e15,
        "leak_a_fa": droop_a * c_a * 1e15,
        "leak_b_fa": droop_b * c_b * 1e15,
        "off_a_mv": off_a * 1e3,
        "on_a_mv": on_a * 1e3,
        "off_b_mv": off_b * 1e3,
        "on_b_mv": on_b * 1e3,
        "tau_a_us": tau_a * 1e6,
        "tau_b_us": tau_b * 1e6,
        "tau_a_fitted": float(fitted_a),
        "tau_b_fitted": float(fitted_b),
        "gap_ns": ((b_closes - a_opens) + (a_closes - b_opens)) / 2 * 1e9,
        "open_ns": ((a_opens - a_requested) + (b_opens - b_requested)) / 2 * 1e9,
        "kick_a_uv": kick_a * 1e6,
        "kick_b_uv": kick_b * 1e6,
        "gap_a_pvs": glitch(second - before, b_closes, second - before) * 1e12,
        "start_b_pvs": glitch(b_closes, b_closes + RECOVERY_S, third - before, settling_b) * 1e12,
        "gap_b_pvs": glitch(third - before, a_closes, third - before) * 1e12,
        "start_a_pvs": glitch(a_closes, a_closes + RECOVERY_S, time[-1]) * 1e12,
    }


def assemble(shared, points, noise_gain):
    """{millivolts: the model's parameters at that sweep point}. The nulling gain of the 0 mV point
    turns the phase-a products into B_N and the nulling amplifier's own offset."""
    if 0 not in points:
        raise ValueError("the sweep has no 0 mV point")
    a_n = points[0]["a_n"]
    b_n = shared["a_n_b_n"] / a_n
    common = {
        "b_n": b_n,
        "noise_gain": noise_gain,
        "c_a_pf": shared["c_a_pf"],
        "c_b_pf": shared["c_b_pf"],
        "c_out_a_ff": shared["c_out_a_ff"],
        "c_out_b_ff": shared["c_out_b_ff"],
        # static phase a holds A_N Vos_N / (1 + A_N B_N) on ca
        "vos_n_uv": shared["held_a_uv"] * (1 + shared["a_n_b_n"]) / a_n,
        "rest_a_mv": shared["rest_a_mv"],
        "rest_b_mv": shared["rest_b_mv"],
    }
    parameters = {}
    for millivolts, found in points.items():
        share = found["a_m"] / (found["a_m"] + noise_gain)
        parameters[millivolts] = common | {name: found[name] for name in POINT_NAMES} | {
            "vos_m_uv": shared["vos_raw_uv"] / share}
    return parameters


def plusargs(parameters, loop=LOOP_TT):
    """The model's plusargs: the fitted parameters and the main loop's, the update limit's and the guard's."""
    missing = [name for name in NAMES if name not in parameters] + [name for name in LOOP_NAMES if name not in loop]
    if missing:
        raise ValueError(f"the model lacks {', '.join(missing)}")
    return {name: float(parameters[name]) for name in NAMES} | {name: float(loop[name]) for name in LOOP_NAMES}


def write_parameters(path, parameters):
    """name = value, the 0 mV point under plain names and the others with the point as a suffix."""
    lines = ["# model parameters from the block runs of this corner (written by benches/model.py)"]
    for name in NAMES:
        if name not in POINT_NAMES:
            lines.append(f"{name} = {parameters[0][name]:.9g}")
    for millivolts in sorted(parameters):
        for name in POINT_NAMES:
            lines.append(f"{name}{suffix(millivolts)} = {parameters[millivolts][name]:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path, sweep=SWEEP_MV):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: not name = value") from None
        if not equals:
            raise ValueError(f"{path}:{number}: not name = value")
    parameters = {}
    for millivolts in sweep:
        chosen = {}
        for name in NAMES:
            key = name + suffix(millivolts) if name in POINT_NAMES else name
            if key not in found:
                raise ValueError(f"{path}: no {key}")
            chosen[name] = found[key]
        parameters[millivolts] = chosen
    return parameters


def final_offsets(table, segments, difference, phase_a, phase_b, level):
    """{(millivolts, phase): final offset in V} for each (millivolts, start, stop) segment of a run,
    by the offset bench's windows and last four auto-zero cycles."""
    time, value, control_a, control_b = need(table, "time", difference, phase_a, phase_b)
    found = {}
    for millivolts, start, stop in segments:
        windows = offset.measure(time, value, offset.phase_windows(time, control_a, control_b, level, start, stop))
        for phase, mean in offset.final(windows).items():
            found[(millivolts, phase)] = mean
    return found


def residual(measured, modelled):
    """The largest |model - transistors| over every point and phase; both must hold the same points."""
    if not measured or set(measured) != set(modelled):
        raise ValueError(f"the model has points {sorted(modelled)}, the transistors {sorted(measured)}")
    return max(abs(modelled[key] - measured[key]) for key in measured)


def write_sweep(path, measured, modelled):
    lines = ["injected_mv,phase,transistor_uv,model_uv"]
    for millivolts, phase in sorted(measured):
        lines.append(f"{millivolts:g},{phase},{measured[(millivolts, phase)] * 1e6:.4f},"
                     f"{modelled[(millivolts, phase)] * 1e6:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def decibels(value):
    return 20 * math.log10(value)


def figures(parameters, measured, modelled):
    """Figures to print: each parameter under its own name (the 0 mV point plain, the others with a
    suffix), gains in dB, droop over one hold, and the offsets of both."""
    found = {}
    for millivolts, chosen in sorted(parameters.items()):
        tail = suffix(millivolts)
        for name in POINT_NAMES if tail else NAMES:
            if name in ("a_n", "a_m"):
                found[f"{name}_db{tail}"] = decibels(chosen[name])
            elif name in ("leak_a_fa", "leak_b_fa"):
                hold = "a" if name == "leak_a_fa" else "b"
                capacity = chosen[f"c_{hold}_pf"] * 1e-12
                found[f"droop_{hold}_uv{tail}"] = chosen[name] * 1e-15 / capacity * HOLD_S * 1e6
                found[f"{name}{tail}"] = chosen[name]
            else:
                found[f"{name}{tail}"] = chosen[name]
    for (millivolts, phase), value in sorted(measured.items()):
        name = suffix(millivolts) or "_0"
        found[f"transistor{name}_{phase.lower()}_uv"] = value * 1e6
        found[f"model{name}_{phase.lower()}_uv"] = modelled[(millivolts, phase)] * 1e6
    return found


def time_constant_checks(shared, points):
    """The time constants that the loops' crossovers give, 1 / (2 pi f_c), printed beside those that
    the model uses, and whether each of those was fitted (1) or is the crossover's (0)."""
    found = {"tau_a_loop_us": shared["tau_a_loop_us"]}
    for millivolts, chosen in sorted(points.items()):
        tail = suffix(millivolts)
        found[f"tau_b_loop_us{tail}"] = chosen["tau_b_loop_us"]
        found[f"tau_a_fitted{tail}"] = chosen["tau_a_fitted"]
        found[f"tau_b_fitted{tail}"] = chosen["tau_b_fitted"]
    return found


def cycle_offsets(table, start):
    """[(cycle, phase a mean, phase b mean) in uV] for each whole auto-zero cycle after start."""
    time, value, control_a, control_b = need(table, "time", "vos", "switch_a", "switch_b")
    windows = offset.measure(time, value, offset.phase_windows(time, control_a, control_b, 0.5, start))
    cycles = []
    for first, second in zip(windows, windows[1:]):
        if first.phase == "A" and second.phase == "B":
            cycles.append((len(cycles) + 1, first.mean * 1e6, second.mean * 1e6))
    if not cycles:
        raise ValueError("no whole auto-zero cycle after enable")
    return cycles


def phase_starts(table, phase, start):
    """Instants at which the model's switches of the phase close after start."""
    time, control = need(table, "time", f"switch_{phase.lower()}")
    closings = crossings(time, control, 0.5, rising=True)
    return closings[closings > start]


def drift(table, start, span, step=10e-6):
    """[(time from start in us, offset in uV)] every step over span after the clock stopped."""
    time, value = need(table, "time", "vos")
    if time[-1] < start + span:
        raise ValueError(f"the run ends {(start + span - time[-1]) * 1e6:g} us short of the record")
    moments = start + np.arange(0, span + step / 2, step)
    return [(float((moment - start) * 1e6), float(np.interp(moment, time, value) * 1e6)) for moment in moments]


def write_records(folder, settling, drifting):
    note = "# from the real-number model of the nulling loop, not from transistors"
    Path(folder, "model_settling.csv").write_text("\n".join(
        [note, "cycle,phase_a_uv,phase_b_uv"] + [f"{cycle},{a:.4f},{b:.4f}" for cycle, a, b in settling]) + "\n")
    Path(folder, "model_drift.csv").write_text("\n".join(
        [note, "time_us,offset_uv"] + [f"{moment:.3f},{value:.4f}" for moment, value in drifting]) + "\n")


def guard_events(table, start=None):
    """Times at which the model's guard rose, after start."""
    time, guard = need(table, "time", "guard")
    rises = crossings(time, guard, 0.5, rising=True)
    return rises if start is None else rises[rises > start]


def step_figures(table, injected_mv):
    """The step bench's figures (figures.step_bench) from a run of the model with out stepped: inp at
    0 V, inn at -vos, the level source at -command (out moves by its change reversed), controls at 0
    and 1; and the guard's events from the first step on."""
    time, vos, switch_a, switch_b, command, out, ready, guard = need(
        table, "time", "vos", "switch_a", "switch_b", "command", "out", "ready", "guard")
    view = {"time": time, "v(inp)": np.zeros_like(time), "v(inn)": -vos,
            "injected": np.full_like(time, injected_mv * 1e-3), "v(out)": out, "v(lev)": -command,
            "v(ready)": ready, "v(xamp.sa)": switch_a, "v(xamp.sb)": switch_b, "v(guard)": guard}
    found = bench_figures.step_bench(view, 1.0)
    first = bench_figures.level_steps(time, -command)[0][0]
    found["guard_events"] = float(len(guard_events(table, first)))
    return found


def ready_rise(table):
    """The instant at which ready first rose."""
    time, ready = need(table, "time", "ready")
    rises = crossings(time, ready, 0.5, rising=True)
    if not len(rises):
        raise ValueError("ready never rises")
    return float(rises[0])


def phase_means(table, start, stop):
    """The phase windows of the model's vos from start to stop, each with its mean."""
    time, value, control_a, control_b = need(table, "time", "vos", "switch_a", "switch_b")
    windows = offset.measure(time, value, offset.phase_windows(time, control_a, control_b, 0.5, start, stop))
    if not windows:
        raise ValueError(f"no whole phase from {start * 1e6:g} to {stop * 1e6:g} us")
    return windows


def window_values(windows, moments):
    """The mean of the window that holds each moment; every moment must lie in one."""
    starts = np.array([window.start for window in windows])
    chosen = np.searchsorted(starts, moments, side="right") - 1
    if np.any(chosen < 0) or np.any(moments >= windows[-1].stop):
        raise ValueError("a moment lies outside the phase windows")
    means = np.array([window.mean for window in windows])
    stops = np.array([window.stop for window in windows])
    if np.any(moments >= stops[chosen]):
        raise ValueError("a moment lies between two phase windows")
    return means[chosen]


def step_record(guarded, unguarded, start, stop, step=50e-9):
    """[(time from start in us, out's command in V, out in V, phase b's switches, guard events so far,
    phase mean offset in uV, the same unguarded)] every step over the whole phases from start to stop.
    The two runs are the same steps with the guard on and off."""
    windows = phase_means(guarded, start, stop)
    others = phase_means(unguarded, start, stop)
    first = max(windows[0].start, others[0].start)
    last = min(windows[-1].stop, others[-1].stop)
    moments = np.arange(first, last, step)
    time, command, out, switch_b = need(guarded, "time", "command", "out", "switch_b")
    events = np.searchsorted(guard_events(guarded, start), moments, side="right")
    held = window_values(windows, moments)
    left = window_values(others, moments)
    return [(float((moment - start) * 1e6), float(np.interp(moment, time, command)),
             float(np.interp(moment, time, out)), float(np.interp(moment, time, switch_b) > 0.5),
             int(count), float(value * 1e6), float(other * 1e6))
            for moment, count, value, other in zip(moments, events, held, left)]


STEP_RECORD_HEADER = "time_us,command_v,out_v,phase_b,guard_events,offset_uv,offset_unguarded_uv"


def write_step_record(folder, rows):
    note = "# from the real-number model of the nulling loop, not from transistors"
    Path(folder, "model_step.csv").write_text("\n".join(
        [note, STEP_RECORD_HEADER] + [f"{moment:.3f},{command:.6f},{out:.6f},{phase:g},{count},{held:.4f},{left:.4f}"
                                      for moment, command, out, phase, count, held, left in rows]) + "\n")
