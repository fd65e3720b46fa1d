import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from telzero import figures, waves

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
STEP = 20e-9
PERIOD = 10e-6
GAP = 40e-9
# enable at 3 us: phase A from 25 us + k 20 us, phase B from 35 us + k 20 us, ready from 165 us
FIRST = 25e-6
READY = 165e-6 + 4e-9
BASE = {"A": 3e-6, "B": -5e-6}


def period(edge):
    """Number of the phase window that starts a gap after a clock edge, counted from the first phase A."""
    return int(round((edge - FIRST) / PERIOD))


def plan(ends=(9.8e-6,) * 4, edge=0.1e-6, size=10e-3):
    """Steps up, down, up, down by size, ending at ends from the clock edges of the phases B that start
    at 195, 275, 355 and 435 us."""
    return tuple((edge_b, end, edge, size * sign) for edge_b, end, sign in zip((195e-6, 275e-6, 355e-6, 435e-6), ends, (1, -1, 1, -1)))


def step_table(offsets=None, steps=plan(), stop=516e-6, ready_at=READY):
    """offsets: {window start in s: offset}, every other phase at BASE. steps: (phase B's clock edge,
    end from it, edge, out's step), out starting at 0.9 V less the first step's half."""
    # the phases switch and the offset changes between two points 2 ps apart, so that no window
    # takes a ramp from its neighbour
    edges = FIRST + PERIOD * np.arange(0, (stop - FIRST) / PERIOD + 1)
    edges = np.concatenate([edges, edges + GAP])
    time = np.arange(0, stop, STEP)
    time = np.unique(np.concatenate([time, edges - 1e-12, edges + 1e-12]))
    time = time[time < stop]
    count = np.floor((time - FIRST) / PERIOD)
    inside = (time - FIRST - count * PERIOD > GAP) & (time >= FIRST)
    phase_a = np.where(inside & (np.mod(count, 2) == 0), VDD, 0.0)
    phase_b = np.where(inside & (np.mod(count, 2) == 1), VDD, 0.0)
    # each window runs from its phase's closing to the other's, so it takes its offset a gap late
    window = np.floor((time - FIRST - GAP) / PERIOD)
    difference = np.where(np.mod(window, 2) == 0, BASE["A"], BASE["B"])
    for moment, value in (offsets or {}).items():
        difference = np.where(window == period(moment), value, difference)
    difference = np.where(time < FIRST + GAP, 5e-3, difference)

    level = np.full_like(time, steps[0][3] / 2 - VDD / 2)
    for edge_b, end, edge, size in steps:
        finish = edge_b + end
        level -= size * np.clip((time - finish + edge) / edge, 0, 1)
    ready = np.where(time > ready_at, VDD, 0.0)
    return {"time": time, "v(inp)": difference, "v(inn)": np.zeros_like(time),
            "injected": np.full_like(time, 20e-3), "v(out)": -level - 2 * difference,
            "v(lev)": level, "v(ready)": ready, "v(xamp.sa)": phase_a, "v(xamp.sb)": phase_b,
            "v(guard)": np.zeros_like(time)}


# the first step's edge lies in the phase B from 195 us, the second's in that from 275 us
KNOWN = {195e-6: 5e-3, 205e-6: -180e-6, 215e-6: -50e-6, 275e-6: -4e-3, 285e-6: 150e-6, 295e-6: 40e-6}


def test_known_answer():
    found = figures.step_bench(step_table(KNOWN), VDD)
    assert found["vos_max_uv"] == pytest.approx(180, abs=0.2)
    assert found["worst_at_us"] == pytest.approx(205.04, abs=0.02)
    assert found["worst_phase_b"] == 0
    assert found["vos_before_uv"] == pytest.approx(5, abs=0.1)
    assert found["vos_after_step1_uv"] == pytest.approx(180, abs=0.2)
    assert found["vos_after_step2_uv"] == pytest.approx(150, abs=0.2)
    assert found["vos_after_step3_uv"] == pytest.approx(5, abs=0.1)
    assert [found[f"step{number}_mv"] for number in range(1, 5)] == pytest.approx([10, -10, 10, -10], abs=1e-6)
    assert found["step1_edge_us"] == pytest.approx(0.1, abs=0.021)
    # from phase B's switches closing, a gap after its clock edge
    for number in range(1, 5):
        assert found[f"step{number}_end_b_us"] == pytest.approx(9.8 - GAP * 1e6, abs=0.021)
    # next phase A against the last phase A before, per mV of out's step: (-180 - 3) / 10 and (150 - 3) / -10
    assert found["residual_step1_per_mv_uv"] == pytest.approx(-18.3, abs=0.02)
    assert found["residual_step2_per_mv_uv"] == pytest.approx(-14.7, abs=0.02)
    assert found["residual_step3_per_mv_uv"] == pytest.approx(0, abs=0.02)
    assert found["residual_per_mv_uv"] == pytest.approx(18.3, abs=0.02)
    assert found["residual_sign"] == -1
    assert found["ready_low_us"] == 0
    assert found["inject_mv"] == pytest.approx(20)


def test_residual_scales_with_the_step():
    # the same offsets after a step of 20 mV read half as much per mV
    found = figures.step_bench(step_table(KNOWN, plan(size=20e-3)), VDD)
    assert found["step1_mv"] == pytest.approx(20, abs=1e-6)
    assert found["residual_step1_per_mv_uv"] == pytest.approx(-9.15, abs=0.01)


def test_offset_moving_with_out_reads_positive():
    found = figures.step_bench(step_table({205e-6: 83e-6, 285e-6: -77e-6}), VDD)
    assert found["residual_step1_per_mv_uv"] == pytest.approx(8.0, abs=0.02)
    assert found["residual_step2_per_mv_uv"] == pytest.approx(8.0, abs=0.02)
    assert found["residual_sign"] == 1


def test_residual_takes_the_next_phase_a():
    # the phase B after the step and the phase A after that differ from the next phase A
    found = figures.step_bench(step_table({205e-6: -100e-6, 215e-6: -900e-6, 225e-6: 400e-6}), VDD)
    assert found["residual_step1_per_mv_uv"] == pytest.approx(-10.3, abs=0.02)


def test_residual_refers_to_phase_a_before_the_step():
    # phase B before the step reads 60 uV, phase A 3 uV: the reference is phase A
    found = figures.step_bench(step_table({175e-6: 60e-6, 205e-6: -100e-6}), VDD)
    assert found["residual_step1_per_mv_uv"] == pytest.approx(-10.3, abs=0.02)


@pytest.mark.parametrize("first, later", [(-180e-6, 150e-6), (-150e-6, 180e-6)])
def test_worst_window_either_order(first, later):
    found = figures.step_bench(step_table({205e-6: first, 445e-6: later}), VDD)
    assert found["vos_max_uv"] == pytest.approx(180, abs=0.2)
    assert found["worst_at_us"] == pytest.approx(205.04 if abs(first) > abs(later) else 445.04, abs=0.02)


@pytest.mark.parametrize("first, second, worst, sign", [(-203e-6, 103e-6, 20.6, -1), (43e-6, -297e-6, 30.0, 1)])
def test_worst_residual_either_order(first, second, worst, sign):
    found = figures.step_bench(step_table({205e-6: first, 285e-6: second}), VDD)
    assert found["residual_per_mv_uv"] == pytest.approx(worst, abs=0.02)
    assert found["residual_sign"] == sign


def test_window_holding_a_step_is_left_out():
    # 5 mV and -4 mV in the phases B that hold the first two edges, and 2 mV in a phase A that holds
    # the second step's 2 us edge across the change from A to B
    steps = plan(ends=(9.8e-6, 0.09e-6, 9.8e-6, 9.8e-6))
    steps = steps[:1] + ((275e-6, 0.09e-6, 2e-6, -10e-3),) + steps[2:]
    found = figures.step_bench(step_table({195e-6: 5e-3, 205e-6: 6e-6, 265e-6: 2e-3, 275e-6: -4e-3, 285e-6: 90e-6},
                                          steps), VDD)
    assert found["vos_max_uv"] == pytest.approx(90, abs=0.2)
    assert found["step2_edge_us"] == pytest.approx(2, abs=0.021)
    assert found["step2_end_b_us"] == pytest.approx(0.09 - GAP * 1e6, abs=0.021)
    # a step across the change from A to B does not end in the last microsecond of phase B
    assert "residual_step2_per_mv_uv" not in found
    assert found["residual_per_mv_uv"] == pytest.approx(0.3, abs=0.02)


def _lag_between(table, start, stop, value):
    """out lags its level by value between start and stop, and the input error shows it halved."""
    time = table["time"]
    inside = (time > start) & (time < stop)
    table["v(out)"] = np.where(inside, table["v(out)"] - value, table["v(out)"])
    table["v(inp)"] = np.where(inside, table["v(inp)"] + value / 2, table["v(inp)"])
    return table


def test_window_opening_while_out_slews_is_left_out():
    # out 30 mV short of its level for 0.4 us after the first edge ends at 204.8 us: the phase A from
    # 205.04 us opens while out slews, reads 3 uV + 15 mV x 0.16 / 10 and is reported, not judged
    table = _lag_between(step_table(), 204.8e-6, 205.2e-6, 30e-3)
    found = figures.step_bench(table, VDD)
    assert found["vos_max_uv"] == pytest.approx(5, abs=0.1)
    assert found["slewing_max_uv"] == pytest.approx(243, rel=0.1)
    assert found["step1_settled_us"] == pytest.approx(0.4, abs=0.03)


def test_lasting_offset_is_not_taken_for_a_slew():
    # 2 mV of offset from the first edge's end on moves out by 4 mV for good: out has settled at once
    # and the phase A from 205.04 us counts with its 2 mV
    table = step_table()
    time = table["time"]
    lasting = (time > 204.8e-6) & (time < 230e-6)
    table["v(inp)"] = np.where(lasting, table["v(inp)"] + 2e-3, table["v(inp)"])
    table["v(out)"] = np.where(lasting, table["v(out)"] - 4e-3, table["v(out)"])
    found = figures.step_bench(table, VDD)
    assert found["step1_settled_us"] == pytest.approx(0, abs=0.03)
    assert found["vos_max_uv"] == pytest.approx(2003, abs=1)
    assert found["worst_at_us"] == pytest.approx(205.04, abs=0.02)


def test_slew_outlasting_the_limit_is_cut_off():
    # out closes a 30 mV lag linearly over 1.5 us after the edge ends: it still moves at the limit,
    # so the step ends 1 us after the edge
    table = step_table()
    time = table["time"]
    lag = np.where((time > 204.8e-6) & (time < 206.3e-6), 30e-3 * (206.3e-6 - time) / 1.5e-6, 0.0)
    table["v(out)"] = table["v(out)"] - lag
    table["v(inp)"] = table["v(inp)"] + lag / 2
    found = figures.step_bench(table, VDD)
    assert found["step1_settled_us"] == pytest.approx(1.0, abs=0.03)


def test_run_ending_while_out_slews_fails():
    # the last edge ends at 444.8 us and the run 0.5 us later
    with pytest.raises(ValueError, match="before out settles"):
        figures.step_bench(step_table(stop=445.3e-6), VDD)


def test_guarded_phase_b_keeps_its_residual():
    # the guard opens the first step's phase B switches 9.75 us into it: the step still ends in
    # the last microsecond of its phase, whose end is the next phase A
    table = step_table(KNOWN)
    time = table["time"]
    table["v(xamp.sb)"] = np.where((time > 204.75e-6) & (time < 205.1e-6), 0.0, table["v(xamp.sb)"])
    found = figures.step_bench(table, VDD)
    assert found["residual_step1_per_mv_uv"] == pytest.approx(-18.3, abs=0.02)


def test_step_across_b_to_a_has_no_residual():
    found = figures.step_bench(step_table({205e-6: 7e-3, 215e-6: -60e-6}, plan(ends=(10.09e-6,) * 4)), VDD)
    assert found["vos_max_uv"] == pytest.approx(60, abs=0.2)
    assert found["step1_end_b_us"] == pytest.approx(10.09 - GAP * 1e6, abs=0.021)
    assert "residual_per_mv_uv" not in found


def test_step_ending_earlier_in_phase_b_has_no_residual():
    assert "residual_per_mv_uv" not in figures.step_bench(step_table(steps=plan(ends=(8.8e-6,) * 4)), VDD)


def test_phase_with_ready_low_is_left_out():
    # ready falls for 26 us after the first step: the 2 mV there is not counted, and the time is reported
    table = step_table({225e-6: 2e-3, 235e-6: 2e-3, 205e-6: -70e-6})
    time = table["time"]
    table["v(ready)"] = np.where((time > 222e-6) & (time < 248e-6), 0.0, table["v(ready)"])
    found = figures.step_bench(table, VDD)
    assert found["vos_max_uv"] == pytest.approx(70, abs=0.2)
    assert found["ready_low_us"] == pytest.approx(26, abs=0.05)


def test_ready_low_at_a_step_fails():
    with pytest.raises(ValueError, match="ready is not high"):
        figures.step_bench(step_table(ready_at=250e-6), VDD)


def test_no_step_fails():
    table = step_table()
    table["v(lev)"] = np.full_like(table["time"], -0.9)
    with pytest.raises(ValueError, match="never steps"):
        figures.step_bench(table, VDD)


def test_out_that_does_not_follow_fails():
    table = step_table()
    table["v(out)"] = np.full_like(table["time"], 0.9)
    with pytest.raises(ValueError, match="out moved"):
        figures.step_bench(table, VDD)


def test_run_ending_after_the_last_step_fails():
    with pytest.raises(ValueError, match="after the step"):
        figures.step_bench(step_table(stop=456e-6), VDD)


def test_missing_column_fails():
    table = step_table()
    del table["v(lev)"]
    with pytest.raises(waves.WaveError):
        figures.step_bench(table, VDD)


def test_garbled_table_fails():
    with pytest.raises(waves.WaveError):
        waves.read(CASES / "step_garbled.txt")


@pytest.mark.parametrize("content", [None, "step_garbled.txt"])
def test_post_script_fails_without_a_table(tmp_path, content):
    if content:
        (tmp_path / "step.txt").write_text((CASES / content).read_text())
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "step"], capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert done.returncode != 0
    assert "=" not in done.stdout
