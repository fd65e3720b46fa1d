import numpy as np
import pytest

from telzero import figures, waves

VDD = 1.8
STEP = 1e-9
PERIOD = 10e-6
GAP = 40e-9
SPANS = ((3e-6, 123e-6), (133e-6, 253e-6))
# A closes at 15.04, 35.04, ... 115.04 us after the first enable and B at 25.04, ... 105.04 us
FIRST = 12e-6
# the output's level relative to its hold just after its switch opens, which a reading taken at the
# wrong edge would give
OPENED = 9e-3


def closings(start, side):
    """Closing instants of one switch within an enable pulse starting at start."""
    first = start + FIRST + GAP + (0 if side == "a" else PERIOD)
    return first + 2 * PERIOD * np.arange(6 if side == "a" else 5)


def holds_table(steps, moves):
    """steps and moves: {(side, sign): [value at each closing]} in volts, six closings of a and five of
    b in each pulse, sign "pos" in the first pulse and "neg" in the second. Between its switch's opening
    and its next closing an output sits OPENED from its hold, then ramps to that closing's step 5 ns
    before it; once closed it equals the plus plate. The plate difference moves by that closing's
    move over 100 ns after it, and by 1 mV more over the rest of the phase."""
    time = np.arange(0, 256e-6, STEP)
    table = {"time": time, "injected": np.where(time < 126.5e-6, 20e-3, -20e-3),
             "v(en)": np.zeros_like(time)}
    for (start, stop) in SPANS:
        table["v(en)"] += VDD * ((time > start) & (time < stop))
    for side in "ab":
        control = np.zeros_like(time)
        plus = np.full_like(time, 0.9)
        offset = np.zeros_like(time)
        for (start, stop), sign in zip(SPANS, ("pos", "neg")):
            closed = closings(start, side)
            opened = np.minimum(closed + PERIOD - GAP, stop)
            previous = stop - 2 * PERIOD
            for close, open_, step, move in zip(closed, opened, steps[(side, sign)], moves[(side, sign)]):
                control += VDD * ((time >= close) & (time < open_))
                plus += move * np.clip((time - close) / 100e-9, 0, 1)
                plus += 1e-3 * np.clip((time - close - 1e-6) / (open_ - close - 1e-6), 0, 1)
                # the floating stretch before this closing, from the previous opening
                since = max(close - 2 * PERIOD + PERIOD - GAP, start)
                floating = (time >= since) & (time < close)
                ramp = np.clip((time - since) / (close - 5e-9 - since), 0, 1)
                offset = np.where(floating, OPENED + (step - OPENED) * ramp, offset)
                previous = open_
            offset = np.where((time >= previous) & (time < stop + 5e-6), OPENED, offset)
        table[f"v(xamp.s{side})"] = control
        table[f"v(xamp.nout_{side})"] = plus + offset
        table[f"v(xamp.c{side}_p)"] = plus
        table[f"v(xamp.c{side}_n)"] = np.full_like(time, 0.9)
    return table


def uniform(value_a, value_b, early=50e-3):
    """The same value at every closing of a side and sign, and a large one at the first closings."""
    found = {}
    for side, value in (("a", value_a), ("b", value_b)):
        count = 6 if side == "a" else 5
        for sign in ("pos", "neg"):
            found[(side, sign)] = [early] * (count - 3) + [value] * 3
    return found


def test_known_answer():
    steps = uniform(3e-3, -4e-3)
    moves = uniform(-0.2e-3, 0.5e-3, early=-5e-3)
    found = figures.holds_bench(holds_table(steps, moves), VDD)
    assert found["step_a_pos_mv"] == pytest.approx(3, abs=0.02)
    assert found["step_b_neg_mv"] == pytest.approx(-4, abs=0.02)
    # the 1 mV that the plates move after the first microsecond is not counted
    assert found["diff_a_mv"] == pytest.approx(-0.2, abs=0.01)
    assert found["diff_b_mv"] == pytest.approx(0.5, abs=0.01)
    assert found["step_max_mv"] == pytest.approx(4, abs=0.02)
    assert found["diff_max_mv"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("order", [(6e-3, -7e-3, 2e-3), (-7e-3, 2e-3, 6e-3)])
def test_worst_of_the_last_closings_keeps_its_sign(order):
    steps = uniform(1e-3, 1e-3)
    steps[("a", "pos")] = [60e-3] * 3 + list(order)
    moves = uniform(0.0, 0.0)
    found = figures.holds_bench(holds_table(steps, moves), VDD)
    assert found["step_a_pos_mv"] == pytest.approx(-7, abs=0.02)
    assert found["step_a_mv"] == pytest.approx(-7, abs=0.02)
    assert found["step_max_mv"] == pytest.approx(7, abs=0.02)


@pytest.mark.parametrize("pos, neg", [(5e-3, -2e-3), (-2e-3, 5e-3)])
def test_worst_over_both_pulses(pos, neg):
    steps = uniform(1e-3, 1e-3)
    steps[("b", "pos")] = [1e-3] * 2 + [pos] * 3
    steps[("b", "neg")] = [1e-3] * 2 + [neg] * 3
    moves = uniform(0.0, 0.0)
    moves[("b", "pos")] = [0.0] * 2 + [pos / 10] * 3
    moves[("b", "neg")] = [0.0] * 2 + [neg / 10] * 3
    found = figures.holds_bench(holds_table(steps, moves), VDD)
    assert found["step_b_mv"] == pytest.approx(5, abs=0.02)
    assert found["diff_b_mv"] == pytest.approx(0.5, abs=0.01)
    assert found["step_max_mv"] == pytest.approx(5, abs=0.02)


def test_swapped_plates_change_the_sign():
    table = holds_table(uniform(3e-3, 3e-3), uniform(0.4e-3, 0.4e-3))
    table["v(xamp.ca_p)"], table["v(xamp.ca_n)"] = table["v(xamp.ca_n)"], table["v(xamp.ca_p)"]
    found = figures.holds_bench(table, VDD)
    assert found["diff_a_mv"] < 0


def test_a_switch_that_never_closes_fails():
    table = holds_table(uniform(1e-3, 1e-3), uniform(0.0, 0.0))
    table["v(xamp.sb)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        figures.holds_bench(table, VDD)


def test_one_sign_only_fails():
    table = holds_table(uniform(1e-3, 1e-3), uniform(0.0, 0.0))
    table["injected"] = np.full_like(table["time"], 20e-3)
    with pytest.raises(ValueError):
        figures.holds_bench(table, VDD)


def test_missing_column_fails():
    table = holds_table(uniform(1e-3, 1e-3), uniform(0.0, 0.0))
    del table["v(xamp.cb_n)"]
    with pytest.raises(waves.WaveError):
        figures.holds_bench(table, VDD)
