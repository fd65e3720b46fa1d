import numpy as np
import pytest

from telzero import figures, waves

VDD = 1.8
STEP = 20e-9
PERIOD = 10e-6
GAP = 40e-9
SPANS = ((3e-6, 246e-6), (253e-6, 496e-6))
# ready rises 16 clock periods after the first edge that samples enable
READY_DELAY = 162e-6


def span_phases(time, start, stop):
    """Clock edges at 5 us + k 10 us; A from the second edge after the one that samples enable, then B,
    A, ..., each switching a gap after its edge."""
    first = 5e-6 + (np.ceil((start - 5e-6) / PERIOD) + 2) * PERIOD
    count = np.floor((time - first) / PERIOD)
    inside = (time - first - count * PERIOD > GAP) & (time >= first) & (time < stop)
    phase_a = np.where(inside & (np.mod(count, 2) == 0), VDD, 0.0)
    phase_b = np.where(inside & (np.mod(count, 2) == 1), VDD, 0.0)
    return phase_a, phase_b


def latest_is_a(phase_a, phase_b):
    state = np.where(phase_a > 0, 1, np.where(phase_b > 0, 2, 0))
    index = np.where(state > 0, np.arange(len(state)), 0)
    np.maximum.accumulate(index, out=index)
    return state[index] == 1


def ripple_table(offsets, ready_delay=READY_DELAY, early=1e-3):
    """offsets: {"pos": (phase a, phase b), "neg": (...)}, held from ready on; before ready every
    phase reads early, which must not reach the final value."""
    time = np.arange(0, 497e-6, STEP)
    enable, ready = np.zeros_like(time), np.zeros_like(time)
    phase_a, phase_b, difference = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    injected = np.where(time < 250e-6, 20e-3, -20e-3)
    for (start, stop), sign in zip(SPANS, ("pos", "neg")):
        span = (time > start) & (time < stop)
        enable += VDD * span
        ready += VDD * (span & (time > start + ready_delay))
        a, b = span_phases(time, start, stop)
        phase_a += a
        phase_b += b
        in_a, in_b = offsets[sign]
        held = np.where(latest_is_a(a, b), in_a, in_b)
        difference += span * np.where(time > start + ready_delay, held, early)
    ripple = 10e-3 * np.cos(2 * np.pi * 2e6 * (time - 5e-6))
    return {"time": time, "v(inp)": difference, "v(inn)": np.zeros_like(time), "injected": injected,
            "v(en)": enable, "v(ready)": ready, "v(xamp.sa)": phase_a, "v(xamp.sb)": phase_b,
            "supply": VDD + ripple, "v(vss)": np.zeros_like(time), "v(guard)": np.zeros_like(time)}


def test_known_answer():
    found = figures.ripple_bench(ripple_table({"pos": (30e-6, -80e-6), "neg": (10e-6, 50e-6)}), VDD)
    assert found["vos_pos_a_uv"] == pytest.approx(30, abs=0.5)
    assert found["vos_pos_b_uv"] == pytest.approx(-80, abs=0.5)
    assert found["vos_neg_a_uv"] == pytest.approx(10, abs=0.5)
    assert found["vos_neg_b_uv"] == pytest.approx(50, abs=0.5)
    assert found["vos_max_uv"] == pytest.approx(80, abs=0.5)
    assert found["supply_pp_mv"] == pytest.approx(20, abs=0.1)
    assert found["ground_pp_mv"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("offsets", [{"pos": (95e-6, 5e-6), "neg": (-20e-6, 40e-6)},
                                     {"pos": (5e-6, 40e-6), "neg": (-20e-6, -95e-6)}])
def test_worst_of_both_signs_and_phases_either_way(offsets):
    assert figures.ripple_bench(ripple_table(offsets), VDD)["vos_max_uv"] == pytest.approx(95, abs=0.5)


def test_offset_before_ready_is_left_out():
    found = figures.ripple_bench(ripple_table({"pos": (0, 0), "neg": (0, 0)}, early=5e-3), VDD)
    assert found["vos_max_uv"] == pytest.approx(0, abs=0.5)


def test_ready_low_in_a_final_window_fails():
    # ready 40 us late: the first of the last four cycles runs with ready low
    with pytest.raises(ValueError, match="ready is low"):
        figures.ripple_bench(ripple_table({"pos": (0, 0), "neg": (0, 0)}, ready_delay=READY_DELAY + 40e-6), VDD)


def test_one_sign_only_fails():
    table = ripple_table({"pos": (0, 0), "neg": (0, 0)})
    table["injected"] = np.full_like(table["time"], 20e-3)
    with pytest.raises(ValueError):
        figures.ripple_bench(table, VDD)


def test_missing_ready_fails():
    table = ripple_table({"pos": (0, 0), "neg": (0, 0)})
    del table["v(ready)"]
    with pytest.raises(waves.WaveError):
        figures.ripple_bench(table, VDD)


def test_guard_events_counted_against_the_block_ground():
    table = ripple_table({"pos": (0, 0), "neg": (0, 0)})
    time = table["time"]
    # the block's ground squares by 20 mV with the flag low on it: no event; one flag with ready
    # high and one before ready: one event
    table["v(vss)"] = 10e-3 * np.sign(np.sin(2 * np.pi * 500e3 * time))
    flag = np.where(((time > 200e-6) & (time < 200.05e-6)) | ((time > 20e-6) & (time < 20.05e-6)), VDD, 0.0)
    table["v(guard)"] = table["v(vss)"] + flag
    assert figures.ripple_bench(table, VDD)["guard_events"] == 1
