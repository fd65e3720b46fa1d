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
    return {"time": time, "v(inp)": difference / 2, "v(inn)": -difference / 2, "injected": injected,
            "v(en)": enable, "v(clk)": square(time, 0.0), "v(xamp.sa)": phase_a, "v(xamp.sb)": phase_b}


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


def windup_table(false_offset):
    """The function bench's signals with the level source moved from 200 to 300 us, and a false
    offset after it returns that decays with 10 us."""
    table = function_table({0.0: (0.0, 0.0), 0.3: (0.0, 0.0), 0.6: (0.0, 0.0)})
    time = table["time"]
    table["v(lev)"] = np.where((time > 200e-6) & (time < 300e-6), -1.2, -0.9)
    table["v(inp)"] = table["v(inn)"] + np.where(time > 300e-6, false_offset * np.exp(-(time - 300e-6) / 10e-6), 0.0)
    return table


@pytest.mark.parametrize("false_offset", [-50e-3, 20e-3])
def test_windup_known_answer(false_offset):
    found = figures.windup_bench(windup_table(false_offset), VDD)
    # the first phase after the return starts one gap after 300 us: the mean of the decay over it
    first = 300e-6 + GAP
    expected = abs(false_offset) * 10e-6 / PERIOD * (np.exp(-(first - 300e-6) / 10e-6) - np.exp(-(first + PERIOD - 300e-6) / 10e-6))
    assert found["vos_recovery_uv"] == pytest.approx(expected * 1e6, rel=0.02)
    assert found["recovery_us"] > 30


def test_windup_without_overload_fails():
    table = windup_table(1e-3)
    table["v(lev)"] = np.full_like(table["time"], -0.9)
    with pytest.raises(ValueError):
        figures.windup_bench(table, VDD)
