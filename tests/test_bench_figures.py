import numpy as np
import pytest

from telzero import figures, waves

VDD = 1.8
STEP = 20e-9
PERIOD = 10e-6
GAP = 40e-9


def square(time, start):
    """100 kHz clock, rising at start + k * PERIOD."""
    return np.where(np.mod(np.round((time - start) / STEP).astype(int), 500) < 250, VDD, 0.0) * (time >= start)


def phases(time, enabled_at):
    """A from the 2nd rising edge after enable (synchroniser), then B, A, ..., each less the gap."""
    first = (np.floor(enabled_at / PERIOD) + 2) * PERIOD
    count = np.floor((time - first) / PERIOD)
    inside = (time - first - count * PERIOD) > GAP
    running = time >= first
    phase_a = np.where(running & inside & (np.mod(count, 2) == 0), VDD, 0.0)
    phase_b = np.where(running & inside & (np.mod(count, 2) == 1), VDD, 0.0)
    return phase_a, phase_b, first


def latest_is_a(phase_a, phase_b):
    """True where phase A closed last: the gap after a phase still belongs to it."""
    state = np.where(phase_a > 0, 1, np.where(phase_b > 0, 2, 0))
    index = np.where(state > 0, np.arange(len(state)), 0)
    np.maximum.accumulate(index, out=index)
    return state[index] == 1


def offset_table(final_a, final_b, tau=15e-6, raw=2e-3):
    time = np.arange(0, 600e-6, STEP)
    enable = np.where((time > 43e-6) & (time < 303e-6) | (time > 323e-6), VDD, 0.0)
    injected = np.where(time < 32e-6, 0.0, np.where(time < 310e-6, 20e-3, -20e-3))
    phase_a, phase_b = np.zeros_like(time), np.zeros_like(time)
    difference = np.full_like(time, raw)
    for start, stop, sign in ((43e-6, 303e-6, 1), (323e-6, 600e-6, -1)):
        span = (time > start) & (time < stop)
        a, b, first = phases(time, start)
        phase_a += a * span
        phase_b += b * span
        settled = np.where(latest_is_a(a, b), sign * final_a, sign * final_b)
        decay = 3e-3 * np.exp(-np.clip(time - first, 0, None) / tau)
        difference = np.where(span, settled + decay * (time >= first) + 5e-3 * (time < first), difference)
    difference = np.where(time < 32e-6, raw, difference)
    ready = np.where(((time > 210e-6) & (time < 303e-6)) | (time > 490e-6), VDD, 0.0)
    return {"time": time, "v(inp)": difference / 2, "v(inn)": -difference / 2, "injected": injected,
            "v(en)": enable, "v(clk)": square(time, 0.0), "v(xamp.sa)": phase_a, "v(xamp.sb)": phase_b,
            "v(ready)": ready, "v(guard)": np.zeros_like(time)}


@pytest.mark.parametrize("final_a, final_b", [(20e-6, -70e-6), (-70e-6, 20e-6)])
def test_offset_bench_known_answer(final_a, final_b):
    found = figures.offset_bench(offset_table(final_a, final_b), VDD)
    assert found["vos_raw_uv"] == pytest.approx(2000, abs=1)
    assert found["vos_max_uv"] == pytest.approx(70, abs=0.5)
    assert found["vos_pos_a_uv"] == pytest.approx(final_a * 1e6, abs=0.5)
    assert found["vos_neg_b_uv"] == pytest.approx(-final_b * 1e6, abs=0.5)
    # 3 mV decaying with 15 us: inside 100 uV some 50 us after the first phase, which starts 2 to 3
    # clock periods after enable
    assert 6 < found["settle_cycles"] < 10


def _flag_pulses(time, starts, width=50e-9):
    return np.where(np.any([(time >= start) & (time < start + width) for start in starts], axis=0), VDD, 0.0)


def test_offset_bench_counts_guard_events_with_ready_high():
    table = offset_table(20e-6, -70e-6)
    # two flags with ready high, one before ready and one with en low: two events
    table["v(guard)"] = _flag_pulses(table["time"], [100e-6, 250e-6, 300.1e-6, 310e-6])
    assert figures.offset_bench(table, VDD)["guard_events"] == 2
    assert figures.offset_bench(offset_table(20e-6, -70e-6), VDD)["guard_events"] == 0


def test_offset_bench_without_the_flag_fails():
    table = offset_table(0, 0)
    del table["v(guard)"]
    with pytest.raises(waves.WaveError):
        figures.offset_bench(table, VDD)


def test_offset_bench_slower_settling_counts_more_cycles():
    fast = figures.offset_bench(offset_table(0, 0, tau=10e-6), VDD)["settle_cycles"]
    slow = figures.offset_bench(offset_table(0, 0, tau=20e-6), VDD)["settle_cycles"]
    assert slow > fast + 2


def test_offset_bench_needs_a_quiet_window():
    table = offset_table(0, 0)
    table["injected"] = np.full_like(table["time"], 1e-3)
    with pytest.raises(ValueError):
        figures.offset_bench(table, VDD)


def test_offset_bench_missing_probe_fails():
    table = offset_table(0, 0)
    del table["v(xamp.sb)"]
    with pytest.raises(waves.WaveError):
        figures.offset_bench(table, VDD)


def function_table(offsets):
    """offsets: {common mode: (phase a, phase b)} on plateaus 0, 0.3, 0.6 V after ready."""
    time = np.arange(0, 700e-6, STEP)
    enable = np.where(time > 23e-6, VDD, 0.0)
    phase_a, phase_b, first = phases(time, 23e-6)
    ready = np.where(time > 30e-6 + 16 * PERIOD + 50e-9, VDD, 0.0)
    common = np.select([time < 300e-6, time < 302e-6, time < 480e-6, time < 482e-6],
                       [0.0, (time - 300e-6) / 2e-6 * 0.3, 0.3, 0.3 + (time - 480e-6) / 2e-6 * 0.3], 0.6)
    difference = np.zeros_like(time)
    for common_mode, (in_a, in_b) in offsets.items():
        here = np.abs(common - common_mode) < 1e-6
        difference += here * np.where(latest_is_a(phase_a, phase_b), in_a, in_b)
    supply = -np.where(np.mod(np.round(time / STEP).astype(int), 500) < 25, 300e-6, 100e-6)
    return {"time": time, "v(inp)": common + difference, "v(inn)": common, "v(src)": common, "v(en)": enable,
            "v(clk)": square(time, 0.0), "v(ready)": ready, "v(xtz.xamp.sa)": phase_a,
            "v(xtz.xamp.sz)": phase_a, "v(xtz.xamp.sb)": phase_b, "i(vsup)": supply}


def test_function_bench_known_answer():
    found = figures.function_bench(function_table({0.0: (10e-6, 20e-6), 0.3: (-30e-6, 5e-6), 0.6: (40e-6, -90e-6)}), VDD)
    assert found["vos_max_uv"] == pytest.approx(90, abs=0.5)
    assert found["vos_cm0p30_a_uv"] == pytest.approx(-30, abs=0.5)
    assert found["ready_cycles"] == 17
    assert found["gap_min_ns"] == pytest.approx(GAP * 1e9, abs=2 * STEP * 1e9)
    assert found["idd_ua"] == pytest.approx(110, rel=1e-3)


def test_function_bench_picks_the_worst_plateau_either_way():
    one = figures.function_bench(function_table({0.0: (95e-6, 0), 0.3: (0, 0), 0.6: (0, 10e-6)}), VDD)
    two = figures.function_bench(function_table({0.0: (0, 10e-6), 0.3: (0, 0), 0.6: (95e-6, 0)}), VDD)
    assert one["vos_max_uv"] == pytest.approx(95, abs=0.5) and two["vos_max_uv"] == pytest.approx(95, abs=0.5)


def test_function_bench_without_ready_fails():
    table = function_table({0.0: (0, 0)})
    table["v(ready)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        figures.function_bench(table, VDD)


def windup_table(rail=1, start=193e-6, span=3e-6, delay=150e-9, offsets=(20e-6, -70e-6), worst=None):
    """Enabled from 0 with clock edges at k * PERIOD, A in even and B in odd periods from the 2nd,
    ready from the 18th edge. Out ramps to a rail in 0.5 us at start and back after span. Phase B
    opens delay after out leaves its range, A takes B's periods until the third edge after out is
    back, and ready returns 16 edges after that. Offsets are (A, B) once ready is back, and 30 mV
    before; worst = (window number after ready, value) replaces one window's value."""
    time = np.arange(0, 520e-6, STEP)
    edge, extreme = (VDD - 0.2, 1.78) if rail > 0 else (0.15, 0.02)
    share = (edge - 0.9) / (extreme - 0.9)
    left, back = start + 0.5e-6 * share, start + span + 0.5e-6 * (1 - share)
    rise = np.clip((time - start) / 0.5e-6, 0, 1) - np.clip((time - start - span) / 0.5e-6, 0, 1)
    out = 0.9 + (extreme - 0.9) * rise

    number = np.floor(time / PERIOD).astype(int)
    inside = time - number * PERIOD > GAP
    cleared = (np.floor(back / PERIOD) + 3) * PERIOD
    held = (time >= np.floor(left / PERIOD) * PERIOD + PERIOD) & (time < cleared + PERIOD * (np.floor(cleared / PERIOD) % 2 == 1))
    is_b = (number % 2 == 1) & (number >= 2) & ~held & ~((time >= left + delay) & (time < cleared))
    is_a = (number >= 2) & ((number % 2 == 0) | held)
    phase_b = np.where(is_b & inside, VDD, 0.0)
    phase_a = np.where(is_a & inside & ~((number % 2 == 1) & ~held & (time >= left)), VDD, 0.0)

    back_ready = cleared + 16 * PERIOD + 4e-9
    ready = np.where(((time > 18 * PERIOD + 4e-9) & (time < left + 160e-9)) | (time > back_ready), VDD, 0.0)
    difference = np.where(number % 2 == 0, offsets[0], offsets[1])
    difference = np.where((time > left) & (time < back_ready - 4e-9), 30e-3, difference)
    if worst is not None:
        after, value = worst
        first = int(np.ceil(back_ready / PERIOD))
        difference = np.where(number == first + after, value, difference)
    return {"time": time, "v(inp)": 0.3 + difference, "v(inn)": np.full_like(time, 0.3), "v(out)": out,
            "v(clk)": square(time, 0.0), "v(ready)": ready, "v(xtz.xamp.sa)": phase_a, "v(xtz.xamp.sb)": phase_b}, left, back, back_ready


@pytest.mark.parametrize("rail", [1, -1])
def test_windup_known_answer(rail):
    table, left, back, back_ready = windup_table(rail)
    found = figures.windup_bench(table, VDD)
    assert found["overload_us"] == pytest.approx((back - left) * 1e6, abs=0.05)
    assert found["switch_delay_ns"] == pytest.approx(150, abs=2 * STEP * 1e9)
    assert found["ready_overload_ns"] == pytest.approx(160, abs=2 * STEP * 1e9)
    assert found["ready_cycles"] == pytest.approx((back_ready - back) / PERIOD, abs=0.01)
    # out is back at 196.6 us: the third edge is 220 us, which starts a B period held as A, so B
    # closes again at 230 us plus the gap
    assert found["b_resume_us"] == pytest.approx((230e-6 + GAP - back) * 1e6, abs=0.05)
    assert found["vos_recovery_uv"] == pytest.approx(70, abs=1)


def test_windup_overload_inside_phase_a_leaves_no_switch_time():
    table, *_ = windup_table(start=202e-6)
    assert figures.windup_bench(table, VDD)["switch_delay_ns"] == 0


@pytest.mark.parametrize("after", [0, 7])
def test_windup_worst_window_either_end(after):
    table, *_ = windup_table(worst=(after, -95e-6))
    assert figures.windup_bench(table, VDD)["vos_recovery_uv"] == pytest.approx(95, abs=1)


def test_windup_window_counts_by_its_ready_share():
    # ready back 4 us into a phase counts that phase; ready back in its last 30 ns does not
    table, left, back, back_ready = windup_table()
    time = table["time"]
    early = figures.windup_bench(table, VDD)["vos_recovery_uv"]
    table["v(ready)"] = np.where((time > back_ready - 6e-6) & (time > left + 1e-6), VDD, table["v(ready)"])
    assert early == pytest.approx(70, abs=1)
    assert figures.windup_bench(table, VDD)["vos_recovery_uv"] == pytest.approx(30e3, rel=0.01)


def test_windup_without_overload_fails():
    table, *_ = windup_table()
    table["v(out)"] = np.full_like(table["time"], 0.9)
    with pytest.raises(ValueError):
        figures.windup_bench(table, VDD)


def test_windup_out_still_railed_at_the_end_fails():
    table, *_ = windup_table(span=400e-6)
    with pytest.raises(ValueError):
        figures.windup_bench(table, VDD)


def test_windup_ready_never_back_fails():
    table, left, *_ = windup_table()
    table["v(ready)"] = np.where(table["time"] > left, 0.0, table["v(ready)"])
    with pytest.raises(ValueError):
        figures.windup_bench(table, VDD)


def test_windup_missing_probe_fails():
    table, *_ = windup_table()
    del table["v(out)"]
    with pytest.raises(waves.WaveError):
        figures.windup_bench(table, VDD)


def detector_table(high=(0.09, 0.13), low=(0.075, 0.105), delay=30e-9, unbiased=VDD):
    """Out swept from mid-supply to vdd, to 0 and back at 9 mV/us, then stepped to each rail at
    1.8 V/us; the flag is an ideal window comparator with the given thresholds (enter, exit: mV
    under vdd at the top, mV over vss at the bottom) and delay."""
    step = 10e-9
    time = np.arange(0, 480e-6, step)
    corners = [(0, 0.9), (20e-6, 0.9), (120e-6, VDD), (320e-6, 0.0), (420e-6, 0.9), (440e-6, 0.9), (440.5e-6, VDD),
               (450e-6, VDD), (450.5e-6, 0.9), (460e-6, 0.9), (460.5e-6, 0.0), (470e-6, 0.0), (470.5e-6, 0.9), (480e-6, 0.9)]
    out = np.interp(time, *zip(*corners))
    state, flag = False, np.zeros_like(time)
    shift = int(round(delay / step))
    for index, value in enumerate(out):
        if not state and (value > VDD - high[0] or value < low[0]):
            state = True
        elif state and VDD - high[1] > value > low[1]:
            state = False
        flag[min(index + shift, len(time) - 1):] = VDD if state else 0.0
    supply = np.where(flag > 0, -3e-6, -1.5e-6)
    return {"time": time, "v(out)": out, "v(flag)": flag, "v(flagoff)": np.full_like(time, unbiased), "i(vdet)": supply}


def test_detector_known_answer():
    found = figures.overload_bench(detector_table(), VDD)
    # the slow sweep moves 9 mV/us, so 30 ns of delay adds 0.27 mV
    assert found["high_enter_mv"] == pytest.approx(90 - 0.27, abs=0.05)
    assert found["high_exit_mv"] == pytest.approx(130 + 0.27, abs=0.05)
    assert found["low_enter_mv"] == pytest.approx(75 - 0.27, abs=0.05)
    assert found["low_exit_mv"] == pytest.approx(105 + 0.27, abs=0.05)
    assert found["high_hysteresis_mv"] == pytest.approx(40.5, abs=0.1)
    # the ideal comparator acts on 10 ns samples
    assert found["delay_ns"] == pytest.approx(30, abs=6)
    assert found["idd_ua"] == pytest.approx(1.5, rel=1e-6)
    assert found["unbiased_flag_pct"] == pytest.approx(100)


def test_detector_edges_kept_apart():
    # a wider top window and a narrower bottom one: the sides must not swap
    found = figures.overload_bench(detector_table(high=(0.06, 0.16), low=(0.05, 0.07)), VDD)
    assert found["high_hysteresis_mv"] == pytest.approx(100.5, abs=0.1)
    assert found["low_hysteresis_mv"] == pytest.approx(20.5, abs=0.1)


def test_detector_delay_doubles():
    one = figures.overload_bench(detector_table(delay=40e-9), VDD)["delay_ns"]
    two = figures.overload_bench(detector_table(delay=80e-9), VDD)["delay_ns"]
    assert two == pytest.approx(2 * one, rel=0.2)


def test_detector_unbiased_flag_low_reads_low():
    assert figures.overload_bench(detector_table(unbiased=0.2), VDD)["unbiased_flag_pct"] == pytest.approx(100 * 0.2 / VDD)


def test_detector_flag_that_never_falls_fails():
    table = detector_table()
    table["v(flag)"] = np.where(table["time"] > 100e-6, VDD, 0.0)
    with pytest.raises(ValueError):
        figures.overload_bench(table, VDD)


def test_detector_missing_probe_fails():
    table = detector_table()
    del table["v(flagoff)"]
    with pytest.raises(waves.WaveError):
        figures.overload_bench(table, VDD)
