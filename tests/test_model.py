import importlib.util
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from telzero import model
from telzero.waves import WaveError, read

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(-2, 8, 201)


def injection_tables(gain, source=1e6, load=1e9):
    """Voltage and current tables of a double injection at a cut whose driving side has the source
    impedance and whose loaded side the load impedance, for the loop gain given."""
    tv = gain * (1 + source / load) + source / load
    ti = gain * (1 + load / source) + load / source
    loaded = 1 / (1 + tv)
    voltage = {"frequency": FREQUENCY.astype(complex), "v(namp)": loaded - 1, "v(ncore)": loaded}
    # the probe current runs from the core side to the amplifier side, against the loop
    current = {"frequency": FREQUENCY.astype(complex), "i(vz)": ti / (1 + ti)}
    return voltage, current


def single_pole(dc, pole):
    return dc / (1 + 1j * FREQUENCY / pole)


def test_operating_point_known_values():
    found = model.read_point(CASES / "model_point_op.txt")
    assert found["v(inpb)"] - found["v(innb)"] == pytest.approx(15e-6)
    assert found["v(nout_b_b)"] - found["v(vref_aux_b)"] == pytest.approx(-83e-3)


@pytest.mark.parametrize("name", ["model_point_garbled.txt", "no_such_table.txt"])
def test_operating_point_garbled_or_missing_fails(name):
    with pytest.raises(WaveError):
        model.read_point(CASES / name)


def test_loop_time_constant_known_answer():
    # 3000 at dc with a pole at 20 Hz crosses near 60 kHz, a 2.65 us time constant
    voltage, current = injection_tables(single_pole(3000, 20.0))
    dc, crossing = model.loop_gain(voltage, current, "v(namp)", "v(ncore)", "i(vz)")
    assert dc == pytest.approx(3000, rel=1e-3)
    assert crossing == pytest.approx(60e3, rel=0.01)
    assert model.time_constant_us(crossing) == pytest.approx(2.653, rel=0.01)


def test_twice_the_gain_halves_the_time_constant():
    tau = []
    for dc in (1500, 3000):
        voltage, current = injection_tables(single_pole(dc, 20.0))
        tau.append(model.time_constant_us(model.loop_gain(voltage, current, "v(namp)", "v(ncore)", "i(vz)")[1]))
    assert tau[0] / tau[1] == pytest.approx(2.0, rel=0.02)


def test_positive_feedback_fails():
    voltage, current = injection_tables(single_pole(-3000, 20.0))
    with pytest.raises(ValueError):
        model.loop_gain(voltage, current, "v(namp)", "v(ncore)", "i(vz)")


def test_capacitance_known_answer_and_sign():
    frequency = np.array([1e6, 1e7], dtype=complex)
    # 17 fF driven by 1 V: the source delivers +j w C, which ngspice reports with the other sign
    table = {"frequency": frequency, "i(v)": -1j * 2 * math.pi * frequency.real * 17e-15}
    assert model.capacitance(table, "i(v)") == pytest.approx(17e-15)
    table["i(v)"] = -table["i(v)"]
    with pytest.raises(ValueError):
        model.capacitance(table, "i(v)")


# the loops' crossovers give guesses, not the run's time constants, so that a fit that keeps its guess shows
FOUND = {"b_m": 0.25, "a_m": 1e9, "tau_b_loop_us": 3.0, "noise_gain": 2.0}
SHARED = {"c_a_pf": 4.0, "c_b_pf": 2.0, "c_out_a_ff": 120.0, "c_out_b_ff": 80.0, "tau_a_loop_us": 2.0}


def change_table(vdd=1.8, step_a=10e-6, step_b=-2e-6, slope_b=0.25, off_a=-30e-3, on_a=18e-3, off_b=-20e-3,
                 on_b=12e-3, kick_a=300e-6, kick_b=-200e-6, glitch=40e-12, ringing=0.0):
    """A phase-change run as the bench writes it: phase b until 1 us, a until 11 us, b until 21 us,
    then a. Each switch opens 1 ns after its request falls, the other closes 40 ns later. CA settles
    with 1.6 us to 30 uV in phase a and steps by step_a at its opening; CB settles with 2.5 us to
    -40 uV in phase b, droops at slope_b V/s while held and steps by step_b at its opening. An output
    follows its hold while its switch is closed, relaxes by off_x with 1 us once it has opened, and
    moves by on_x as the other switch opens; at a closing its hold takes the output's share (C_out
    against C) and the kick. inp - inn follows cb through B_M 0.25, has a glitch of the area given in
    the first 100 ns of phase b, and rings by ringing from sample to sample in phase a."""
    time = np.arange(0, 25e-6, 1e-9)

    def control(edges, start_high):
        level = np.full_like(time, vdd if start_high else 0.0)
        high = start_high
        for edge in edges:
            high = not high
            level[time >= edge] = vdd if high else 0.0
        return level

    def relaxed(start, move):
        return move * (1 - np.exp(-np.clip(time - start, 0, None) / 1e-6))

    request_a = control([1e-6, 11e-6, 21e-6], False)
    request_b = control([1e-6, 11e-6, 21e-6], True)
    switch_a = control([1.041e-6, 11.001e-6, 21.041e-6], False)
    switch_b = control([1.001e-6, 11.041e-6, 21.001e-6], True)

    # phase a from 1.041 us
    left_a, brought_a = 20e-6, 30e-6 + off_a + on_a
    early_a = left_a + 120 / 4120 * (brought_a - left_a) + kick_a
    held_a = np.where(time >= 1.041e-6, 30e-6 + (early_a - 30e-6) * np.exp(-(time - 1.041e-6) / 1.6e-6), left_a)
    end_a = 30e-6 + (early_a - 30e-6) * np.exp(-9.96 / 1.6)
    held_a = np.where(time >= 11.001e-6, end_a + step_a, held_a)
    nulling_a = np.where(time >= 1.041e-6, held_a, brought_a)
    nulling_a = np.where(time >= 11.001e-6, end_a + relaxed(11.001e-6, off_a), nulling_a)
    nulling_a = np.where(time >= 21.001e-6, end_a + relaxed(11.001e-6, off_a)[time >= 21.001e-6][0] + on_a, nulling_a)
    nulling_a = np.where(time >= 21.041e-6, held_a, nulling_a)

    # phase b from 11.041 us
    held_b = np.where(time >= 1.001e-6, -50e-6 + slope_b * (time - 1.001e-6), -50e-6)
    left_b = -50e-6 + slope_b * 10.04e-6
    nulling_b = np.where(time >= 1.001e-6, -50e-6 + relaxed(1.001e-6, off_b), -50e-6)
    brought_b = -50e-6 + relaxed(1.001e-6, off_b)[time >= 11.001e-6][0] + on_b
    nulling_b = np.where(time >= 11.001e-6, brought_b, nulling_b)
    early_b = left_b + 80 / 2080 * (brought_b - left_b) + kick_b
    settling = -40e-6 + (early_b + 40e-6) * np.exp(-(time - 11.041e-6) / 2.5e-6)
    held_b = np.where(time >= 11.041e-6, settling, held_b)
    held_b = np.where(time >= 21.001e-6, -40e-6 + (early_b + 40e-6) * np.exp(-9.96 / 2.5) + step_b, held_b)
    nulling_b = np.where(time >= 11.041e-6, held_b, nulling_b)

    difference = -0.25 * held_b + np.where((time >= 11.041e-6) & (time < 11.141e-6), glitch / 100e-9, 0.0)
    in_phase_a = ((time >= 1.041e-6) & (time < 11.001e-6)) | (time >= 21.041e-6)
    inp = difference + np.where(in_phase_a, ringing * (-1.0) ** np.arange(len(time)), 0.0)
    reference = np.full_like(time, 0.9)
    return {"time": time, "v(inp)": inp, "v(inn)": np.zeros_like(time), "v(phi_a)": request_a,
            "v(phi_b)": request_b, "v(xamp.sa)": switch_a, "v(xamp.sb)": switch_b,
            "v(xamp.nout_a)": reference + nulling_a, "v(xamp.nout_b)": reference + nulling_b,
            "v(xamp.vref_aux)": reference, "v(xamp.ca_p)": reference + held_a, "v(xamp.ca_n)": reference,
            "v(xamp.cb_p)": reference + held_b, "v(xamp.cb_n)": reference}


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")
    return path


def test_phase_change_known_steps(tmp_path):
    path = write_table(tmp_path / "change.txt", change_table())
    found = model.phase_change(path, 1.8, SHARED, (1.0, 11.0, 21.0), FOUND)
    assert found["q_a_fc"] == pytest.approx(10e-6 * 4e-12 * 1e15, rel=1e-3)
    # cb still settles over the 6 ns from 5 ns before the request to the opening
    assert found["q_b_fc"] == pytest.approx(-2e-6 * 2e-12 * 1e15, rel=2e-2)
    assert found["leak_b_fa"] == pytest.approx(0.25 * 2e-12 * 1e15, rel=1e-3)
    assert found["leak_a_fa"] == pytest.approx(0.0, abs=1e-6)
    assert found["off_a_mv"] == pytest.approx(-30, rel=1e-3)
    assert found["on_a_mv"] == pytest.approx(18, rel=1e-3)
    assert found["off_b_mv"] == pytest.approx(-20, rel=1e-3)
    assert found["on_b_mv"] == pytest.approx(12, rel=1e-3)
    assert found["tau_a_us"] == pytest.approx(1.6, rel=1e-3)
    assert found["tau_b_us"] == pytest.approx(2.5, rel=1e-3)
    assert found["tau_a_fitted"] == found["tau_b_fitted"] == 1
    assert found["gap_ns"] == pytest.approx(40, abs=0.5)
    assert found["open_ns"] == pytest.approx(1, abs=0.5)
    assert found["kick_a_uv"] == pytest.approx(300, rel=0.01)
    assert found["kick_b_uv"] == pytest.approx(-200, rel=0.01)
    assert found["start_b_pvs"] == pytest.approx(40, rel=0.02)
    assert found["gap_a_pvs"] == pytest.approx(0, abs=0.5)
    assert found["gap_b_pvs"] == pytest.approx(0, abs=0.5)
    assert found["start_a_pvs"] == pytest.approx(0, abs=0.5)


def test_phase_change_swapped_signs_swap(tmp_path):
    path = write_table(tmp_path / "change.txt", change_table(step_a=-2e-6, step_b=10e-6, off_a=18e-3, on_a=-30e-3,
                                                             off_b=12e-3, on_b=-20e-3, kick_a=-100e-6, kick_b=100e-6,
                                                             glitch=-20e-12))
    found = model.phase_change(path, 1.8, SHARED, (1.0, 11.0, 21.0), FOUND)
    assert found["q_a_fc"] == pytest.approx(-8e-3, rel=5e-3)
    assert found["q_b_fc"] == pytest.approx(20e-3, rel=1e-2)
    assert (found["off_a_mv"], found["on_a_mv"]) == pytest.approx((18, -30), rel=1e-3)
    assert (found["off_b_mv"], found["on_b_mv"]) == pytest.approx((12, -20), rel=1e-3)
    assert found["kick_a_uv"] == pytest.approx(-100, rel=0.02)
    assert found["kick_b_uv"] == pytest.approx(100, rel=0.02)
    assert found["start_b_pvs"] == pytest.approx(-20, rel=0.02)


def test_phase_change_ringing_in_phase_a_leaves_the_glitches(tmp_path):
    # 12 uV from sample to sample at inp in phase a, as the simulator rings there
    path = write_table(tmp_path / "change.txt", change_table(ringing=12e-6))
    found = model.phase_change(path, 1.8, SHARED, (1.0, 11.0, 21.0), FOUND)
    assert found["start_a_pvs"] == pytest.approx(0, abs=0.5)
    assert found["gap_a_pvs"] == pytest.approx(0, abs=0.5)
    assert found["start_b_pvs"] == pytest.approx(40, rel=0.02)


def test_phase_change_missing_edge_fails(tmp_path):
    table = change_table()
    table["v(xamp.sb)"] = np.where(table["time"] > 20e-6, 1.8, table["v(xamp.sb)"])
    with pytest.raises(ValueError):
        model.phase_change(write_table(tmp_path / "change.txt", table), 1.8, SHARED, (1.0, 11.0, 21.0), FOUND)


def test_phase_change_missing_output_fails(tmp_path):
    table = change_table()
    del table["v(xamp.nout_b)"]
    with pytest.raises(WaveError):
        model.phase_change(write_table(tmp_path / "change.txt", table), 1.8, SHARED, (1.0, 11.0, 21.0), FOUND)


def test_phase_change_hold_that_does_not_settle_fails(tmp_path):
    # cb ramps through phase b instead of settling
    table = change_table()
    time = table["time"]
    ramp = 0.9 - 40e-6 + 20.0 * (time - 11.041e-6)
    table["v(xamp.cb_p)"] = np.where((time >= 11.041e-6) & (time < 21.001e-6), ramp, table["v(xamp.cb_p)"])
    with pytest.raises(ValueError, match="CB in phase b"):
        model.phase_change(write_table(tmp_path / "change.txt", table), 1.8, SHARED, (1.0, 11.0, 21.0), FOUND)


# the settling fit

def test_settling_known_answer_back_to_its_origin():
    # uneven steps, dense at the start as the simulator's, weigh by time and not by sample
    time = np.concatenate([np.arange(0, 2e-6, 1e-9), np.arange(2e-6, 12e-6, 50e-9)])
    value = 5e-6 - 300e-6 * np.exp(-(time - 1e-6) / 2e-6)
    level, step, tau, fitted = model.settling(time, value, 1e-6, 2e-6, 11e-6, 2.5e-6)
    assert fitted
    assert level == pytest.approx(5e-6, rel=1e-4)
    # the run is read between its samples as straight lines, as everywhere else
    assert step == pytest.approx(-300e-6, rel=1e-4)
    assert tau == pytest.approx(2e-6, rel=1e-4)


@pytest.mark.parametrize("step, tau", [(200e-6, 2e-6), (-200e-6, 3e-6)])
def test_settling_either_sign_and_time_constant(step, tau):
    time = np.arange(0, 10e-6, 10e-9)
    level, found_step, found_tau, fitted = model.settling(time, -40e-6 + step * np.exp(-time / tau), 0, 1e-6, 9.9e-6,
                                                          2.5e-6)
    assert fitted
    assert (level, found_step, found_tau) == pytest.approx((-40e-6, step, tau), rel=1e-4)


@pytest.mark.parametrize("value", [lambda time: 3e-6 + 10.0 * time,
                                   lambda time: 20e-6 * np.sin(2 * np.pi * time / 1e-6),
                                   lambda time: 300e-6 * np.exp(-time / 2e-6) + 5e-6 * np.sin(2 * np.pi * time / 3e-6)])
def test_settling_of_no_exponential_fails(value):
    # a 100 uV ramp, a 20 uV sine, and an exponential with 3.5 uV rms on it
    time = np.arange(0, 10e-6, 10e-9)
    with pytest.raises(ValueError):
        model.settling(time, value(time), 0, 1e-6, 9.9e-6, 2.5e-6)


def test_settling_too_small_to_show_its_time_constant_keeps_the_loops():
    # 3 uV that settle with 0.6 us after the recovery and a 1 uV wander, as at ff_hot
    time = np.arange(0, 10e-6, 10e-9)
    value = 770e-6 + 3e-6 * np.exp(-(time - 1e-6) / 0.6e-6) + 1e-6 * np.sin(2 * np.pi * time / 20e-6)
    level, step, tau, fitted = model.settling(time, value, 0, 1e-6, 9.9e-6, 2.9e-6)
    assert not fitted and tau == 2.9e-6
    assert level == pytest.approx(770e-6, abs=1.5e-6)
    # a hold that does not move at all
    level, step, tau, fitted = model.settling(time, np.full_like(time, 3e-6), 0, 1e-6, 9.9e-6, 2.9e-6)
    assert (level, step, tau, fitted) == pytest.approx((3e-6, 0.0, 2.9e-6, False), abs=1e-12)


def test_settling_with_a_time_constant_far_from_the_loops_keeps_the_loops():
    # a clean 1 us settling against a crossover's 2.9 us is not the loop's, and 1 us does not fit it
    time = np.arange(0, 10e-6, 10e-9)
    with pytest.raises(ValueError):
        model.settling(time, 300e-6 * np.exp(-time / 1e-6), 0, 1e-6, 9.9e-6, 2.9e-6)


def test_settling_outside_the_run_fails():
    time = np.arange(0, 10e-6, 10e-9)
    with pytest.raises(ValueError):
        model.settling(time, np.exp(-time / 2e-6), 0, 1e-6, 12e-6, 2.5e-6)


def test_assemble_known_answer():
    shared = {"a_n_b_n": 4000.0, "tau_a_loop_us": 1.6, "c_a_pf": 4.0, "c_b_pf": 4.0, "c_out_a_ff": 114.0,
              "c_out_b_ff": 110.0, "held_a_uv": -40.0, "vos_raw_uv": -28.0, "rest_a_mv": -122.0, "rest_b_mv": 9.5}
    point = {name: 1.0 for name in model.POINT_NAMES} | {"a_n": 10000.0, "a_m": 1e5, "tau_a_us": 1.8}
    parameters = model.assemble(shared, {0: point}, 2.0)[0]
    assert parameters["b_n"] == pytest.approx(0.4)
    # A_N Vos_N / (1 + A_N B_N) = -40 uV
    assert parameters["vos_n_uv"] == pytest.approx(-40 * 4001 / 10000)
    assert parameters["vos_m_uv"] == pytest.approx(-28 * (1e5 + 2) / 1e5)
    # each output keeps its own capacitance and rest level, and phase a's time constant is the point's fit
    assert (parameters["c_out_a_ff"], parameters["c_out_b_ff"]) == (114.0, 110.0)
    assert (parameters["rest_a_mv"], parameters["rest_b_mv"]) == (-122.0, 9.5)
    assert parameters["tau_a_us"] == 1.8
    assert set(parameters) == set(model.NAMES)


def test_assemble_without_0_mv_fails():
    with pytest.raises(ValueError):
        model.assemble({}, {20: {}}, 2.0)


def test_time_constant_checks_named_by_point():
    found = model.time_constant_checks({"tau_a_loop_us": 1.66}, {
        0: {"tau_b_loop_us": 2.59, "tau_a_fitted": 1.0, "tau_b_fitted": 0.0},
        -20: {"tau_b_loop_us": 2.82, "tau_a_fitted": 0.0, "tau_b_fitted": 1.0}})
    assert found == {"tau_a_loop_us": 1.66, "tau_b_loop_us_n20": 2.82, "tau_a_fitted_n20": 0.0,
                     "tau_b_fitted_n20": 1.0, "tau_b_loop_us": 2.59, "tau_a_fitted": 1.0, "tau_b_fitted": 0.0}


def test_parameters_round_trip(tmp_path):
    parameters = model.read_parameters(CASES / "model_params.txt")
    assert parameters[20]["b_m"] == pytest.approx(0.275)
    assert parameters[-20]["b_m"] == pytest.approx(0.225)
    assert parameters[0]["b_n"] == parameters[20]["b_n"] == pytest.approx(0.39)
    model.write_parameters(tmp_path / "again.txt", parameters)
    assert model.read_parameters(tmp_path / "again.txt") == parameters


@pytest.mark.parametrize("name", ["model_params_short.txt", "no_such_params.txt"])
def test_parameters_missing_fail(name):
    with pytest.raises(ValueError):
        model.read_parameters(CASES / name)


def test_parameters_garbled_line_fails(tmp_path):
    text = (CASES / "model_params.txt").read_text().replace("b_n = 0.39", "b_n = 0.3x9")
    (tmp_path / "params.txt").write_text(text)
    with pytest.raises(ValueError):
        model.read_parameters(tmp_path / "params.txt")


@pytest.mark.parametrize("model_a, model_b", [(12e-6, 3e-6), (3e-6, 12e-6)])
def test_residual_is_the_worst_in_either_phase(model_a, model_b):
    measured = {(20, "A"): 5e-6, (20, "B"): 5e-6, (-20, "A"): -1e-6, (-20, "B"): -1e-6}
    modelled = {(20, "A"): model_a, (20, "B"): model_b, (-20, "A"): -1e-6, (-20, "B"): -1e-6}
    assert model.residual(measured, modelled) == pytest.approx(7e-6)
    assert model.residual(modelled, measured) == pytest.approx(7e-6)


def test_residual_counts_sign():
    assert model.residual({(10, "B"): 20e-6}, {(10, "B"): -20e-6}) == pytest.approx(40e-6)


def test_residual_missing_point_fails():
    with pytest.raises(ValueError):
        model.residual({(10, "A"): 1e-6, (10, "B"): 1e-6}, {(10, "A"): 1e-6})


# the model itself, in Icarus

PLAIN = {"b_m": 0.25, "b_n": 0.4, "a_n": 1e4, "a_m": 1e9, "noise_gain": 2, "tau_a_us": 1.6, "tau_b_us": 2.5,
         "c_a_pf": 4, "c_b_pf": 4, "c_out_a_ff": 0, "c_out_b_ff": 0, "q_a_fc": 0, "q_b_fc": 0, "leak_a_fa": 0,
         "leak_b_fa": 0, "vos_m_uv": 0, "vos_n_uv": 0, "off_a_mv": 0, "off_b_mv": 0, "on_a_mv": 0, "on_b_mv": 0,
         "rest_a_mv": 0, "rest_b_mv": 0, "gap_ns": 40, "open_ns": 1, "kick_a_uv": 0, "kick_b_uv": 0,
         "start_a_pvs": 0, "start_b_pvs": 0, "gap_a_pvs": 0, "gap_b_pvs": 0}


def run_model(tmp_path, injected_mv, cycles=False, **changes):
    vvp = tmp_path / "model.vvp"
    if not vvp.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/telzero_model.sv"),
                        str(ROOT / "model/telzero_model_bench.sv"), str(ROOT / "rtl/sequencer.sv")], check=True)
    parameters = PLAIN | model.LOOP_TT | changes
    table = tmp_path / f"run{len(list(tmp_path.iterdir()))}.txt"
    subprocess.run(["vvp", "-n", str(vvp), f"+injected_mv={injected_mv}", "+enable_us=43", "+stop_us=303",
                    "+sample_ns=10", f"+table={table}", *[f"+{key}={value}" for key, value in parameters.items()]],
                   check=True, capture_output=True)
    found = model.final_offsets(read(table), [(injected_mv, 43e-6, 303e-6)], "vos", "switch_a", "switch_b", 0.5)
    if cycles:
        return model.cycle_offsets(read(table), 43e-6)
    return found[(injected_mv, "A")], found[(injected_mv, "B")]


def test_model_gain_term_known_answer(tmp_path):
    # with no charge effects both phases settle at -Vinj / (1 + A_N B_M)
    phase_a, phase_b = run_model(tmp_path, 20)
    assert phase_a == pytest.approx(-20e-3 / 2501, rel=0.01)
    assert phase_b == pytest.approx(-20e-3 / 2501, rel=0.01)
    phase_a, phase_b = run_model(tmp_path, -10)
    assert phase_b == pytest.approx(10e-3 / 2501, rel=0.01)


def test_model_output_b_shares_with_cb_known_answer(tmp_path):
    # nout_b comes back 10 mV under the level that it left: cb takes 10 mV * 100/4100 at each phase-b
    # start, on top of what is left of the last one, and phase b removes it with 2.5 us
    plain = run_model(tmp_path, 20)
    carried = run_model(tmp_path, 20, c_out_b_ff=100, off_b_mv=-10)
    share, left = 10e-3 * 100 / 4100, math.exp(-9.96 / 2.5)
    start = share / (1 - left)
    assert carried[1] - plain[1] == pytest.approx(0.25 * start * 2.5 / 10 * (1 - left), rel=0.03)
    assert carried[0] - plain[0] == pytest.approx(0.25 * start * left, rel=0.05)


def test_model_each_output_meets_only_its_own_hold(tmp_path):
    plain = run_model(tmp_path, 20)
    # output a's moves with only output b's capacitance
    assert run_model(tmp_path, 20, c_out_b_ff=100, off_a_mv=-10, on_a_mv=5) == pytest.approx(plain, abs=1e-9)
    # output b's moves with only output a's capacitance
    assert run_model(tmp_path, 20, c_out_a_ff=100, off_b_mv=-10, on_b_mv=5) == pytest.approx(plain, abs=1e-9)


def test_model_only_the_level_at_the_closing_counts(tmp_path):
    # 30 mV down while off and 20 mV back as the branch is handed the current is 10 mV down
    split = run_model(tmp_path, 20, c_out_b_ff=100, off_b_mv=-30, on_b_mv=20)
    whole = run_model(tmp_path, 20, c_out_b_ff=100, off_b_mv=-10)
    assert split == pytest.approx(whole, abs=0.05e-6)
    assert split != pytest.approx(run_model(tmp_path, 20), abs=1e-6)


def test_model_output_a_reaches_both_phases_through_b_n(tmp_path):
    # nout_a comes back 100 mV under: ca takes 100 mV * 100/4100 at each phase-a start and phase a
    # leaves exp(-9.96/1.6) of it on ca, which moves both phases by B_N of it
    plain = run_model(tmp_path, 0)
    carried = run_model(tmp_path, 0, c_out_a_ff=100, off_a_mv=-100)
    left = math.exp(-9.96 / 1.6)
    held = -100e-3 * 100 / 4100 * left / (1 - left)
    assert carried[0] - plain[0] == pytest.approx(0.4 * held, rel=0.05)
    assert carried[1] - plain[1] == pytest.approx(0.4 * held, rel=0.05)


def test_model_rest_levels_reach_only_the_first_cycle(tmp_path):
    plain = run_model(tmp_path, 0, cycles=True)
    rested = run_model(tmp_path, 0, cycles=True, c_out_a_ff=100, c_out_b_ff=100, rest_b_mv=-100)
    # nout_b rests 100 mV under vref_aux: the first phase b starts 2.4 mV low on cb, +610 uV at the
    # input, and by the last cycles the start is gone; the first cycle is a long one, so its phase b
    # window runs three clock periods
    start = 0.25 * 100e-3 * 100 / 4100 * 1e6
    assert rested[0][2] - plain[0][2] == pytest.approx(start * 2.5 / 30 * (1 - math.exp(-29.96 / 2.5)), rel=0.05)
    assert rested[-1][1:] == pytest.approx(plain[-1][1:], abs=0.01)


def test_model_switch_charge_reaches_each_phase(tmp_path):
    plain = run_model(tmp_path, 0)
    # 0.04 fC on 4 pF is 10 uV on cb: phase a sees -B_M of it
    charged = run_model(tmp_path, 0, q_b_fc=0.04)
    assert charged[0] - plain[0] == pytest.approx(-2.5e-6, rel=0.02)
    # phase b removes it with its time constant
    assert charged[1] - plain[1] == pytest.approx(-2.5e-6 * 2.5 / 10 * (1 - math.exp(-10 / 2.5)), rel=0.05)
    # 10 uV on ca moves the nulling amplifier by B_N of it, which phase b passes to the input
    charged = run_model(tmp_path, 0, q_a_fc=0.04)
    assert charged[1] - plain[1] == pytest.approx(4e-6, rel=0.02)


def test_model_glitch_area_counts_in_its_window(tmp_path):
    plain = run_model(tmp_path, 0)
    # 10 uV us in a 10 us window is 1 uV; the gap that ends phase a belongs to phase a's window
    glitched = run_model(tmp_path, 0, start_b_pvs=10, gap_a_pvs=-20)
    assert glitched[0] - plain[0] == pytest.approx(-2e-6, rel=0.02)
    assert glitched[1] - plain[1] == pytest.approx(1e-6, rel=0.02)


def test_model_kick_decays_in_phase_b(tmp_path):
    plain = run_model(tmp_path, 0)
    # -100 uV on cb is +25 uV at the input, decaying with 2.5 us over the 10 us window
    kicked = run_model(tmp_path, 0, kick_b_uv=-100)
    assert kicked[1] - plain[1] == pytest.approx(25e-6 * 0.25 * (1 - math.exp(-4)), rel=0.03)


def test_model_kick_a_decays_in_phase_a(tmp_path):
    plain = run_model(tmp_path, 0)
    # -10 mV on ca at each phase-a start decays with 1.6 us, not 2.5 us: exp(-9.96/1.6) of it is left,
    # which moves both phases by B_N of it
    kicked = run_model(tmp_path, 0, kick_a_uv=-10000)
    left = math.exp(-9.96 / 1.6)
    assert kicked[0] - plain[0] == pytest.approx(0.4 * -10e-3 * left / (1 - left), rel=0.05)
    assert kicked[1] - plain[1] == pytest.approx(0.4 * -10e-3 * left / (1 - left), rel=0.05)


@pytest.mark.parametrize("name", ["c_out_b_ff", "on_a_mv", "rest_b_mv", "kick_a_uv", "ugb_mhz", "slew_b_mv_us",
                                  "guard_blank_us"])
def test_model_each_new_parameter_is_needed(tmp_path, name):
    vvp = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/telzero_model.sv"),
                    str(ROOT / "model/telzero_model_bench.sv"), str(ROOT / "rtl/sequencer.sv")], check=True)
    given = [f"+{key}={value}" for key, value in (PLAIN | model.LOOP_TT).items() if key != name]
    result = subprocess.run(["vvp", "-n", str(vvp), "+injected_mv=0", "+enable_us=43", "+stop_us=50",
                             "+sample_ns=10", f"+table={tmp_path / 'run.txt'}", *given],
                            capture_output=True, text=True)
    assert result.returncode != 0 and f"+{name} is missing" in result.stdout + result.stderr


def test_model_missing_parameter_fails(tmp_path):
    vvp = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/telzero_model.sv"),
                    str(ROOT / "model/telzero_model_bench.sv"), str(ROOT / "rtl/sequencer.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(vvp), "+injected_mv=0", "+enable_us=43", "+stop_us=50",
                             "+sample_ns=10", f"+table={tmp_path / 'run.txt'}", "+b_m=0.25"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "is missing" in result.stdout + result.stderr


# out's steps and the guard, in Icarus: en at 43 us, phases B from 195 us + k 20 us, ready from 205 us,
# so the first phase B after a phase A with ready high starts at 235 us

def run_steps(tmp_path, steps, loop=model.LOOP_TT, stop_us=320, extra=(), **changes):
    """The model's table with out stepped: steps are [(mV, end in us, edge in us)]."""
    vvp = tmp_path / "model.vvp"
    if not vvp.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/telzero_model.sv"),
                        str(ROOT / "model/telzero_model_bench.sv"), str(ROOT / "rtl/sequencer.sv")], check=True)
    table = tmp_path / f"run{len(list(tmp_path.iterdir()))}.txt"
    lists = [f"+step_mv={','.join(str(step[0]) for step in steps)}",
             f"+step_at_us={','.join(str(step[1]) for step in steps)}",
             f"+step_edge_us={','.join(str(step[2]) for step in steps)}"] if steps else []
    result = subprocess.run(["vvp", "-n", str(vvp), "+injected_mv=0", "+enable_us=43", f"+stop_us={stop_us}",
                             "+sample_ns=5", f"+table={table}", *lists, *extra,
                             *[f"+{key}={value}" for key, value in (PLAIN | loop | changes).items()]],
                            capture_output=True, text=True)
    if result.returncode or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError((result.stdout + result.stderr).strip()[-300:])
    return read(table)


def tracking_area_residual(tau_b_us):
    """Change of the next phase A's offset per mV of out's step (uV) when phase B takes the main loop's
    whole tracking error, dV / (2 pi UGB), through a loop of tau_b: against out's move."""
    return -1e-3 / (2 * math.pi * model.LOOP_TT["ugb_mhz"] * 1e6 * tau_b_us * 1e-6) * 1e6


def test_model_step_residual_known_answer(tmp_path):
    # steps ending 0.9 us before phase B ends, so that no tracking error reaches phase A: a slow
    # phase-B loop keeps exp(-0.9/50) of the area, and 5 ns time steps take it some 2% short
    found = model.step_figures(run_steps(tmp_path, [(10, 244.1, 0.1)], model.UNGUARDED, tau_b_us=50), 0)
    assert found["residual_step1_per_mv_uv"] == pytest.approx(tracking_area_residual(50) * math.exp(-0.9 / 50), rel=0.03)
    assert found["guard_events"] == 0
    # a step down moves the offset the other way
    found = model.step_figures(run_steps(tmp_path, [(-10, 244.1, 0.1)], model.UNGUARDED, tau_b_us=50), 0)
    assert found["residual_step1_per_mv_uv"] == pytest.approx(tracking_area_residual(50) * math.exp(-0.9 / 50), rel=0.03)
    assert found["step1_mv"] == pytest.approx(-10)


def test_model_guard_cuts_phase_b_and_keeps_cb(tmp_path):
    size = 2 * model.LOOP_TT["guard_lo_mv"]
    steps = [(size, 244.5, 0.1), (-size, 284.5, 0.1)]
    table = run_steps(tmp_path, steps, tau_b_us=50)
    found = model.step_figures(table, 0)
    assert found["guard_events"] == 2 and found["ready_low_us"] == 0
    # cb takes under half of what the whole step would put on it (about a third with the 17 ns delay)
    assert found["vos_after_step1_uv"] < 0.5 * abs(tracking_area_residual(50)) * size
    # phase B's switches open within 30 ns of the guard's rise
    time, switch_b = table["time"], table["switch_b"]
    for rise in model.guard_events(table):
        assert np.interp(rise + 30e-9, time, switch_b) == 0


def test_model_step_just_under_the_guard_threshold_is_not_cut(tmp_path):
    under = 0.9 * model.LOOP_TT["guard_lo_mv"]
    found = model.step_figures(run_steps(tmp_path, [(under, 244.1, 0.1)], tau_b_us=50), 0)
    assert found["guard_events"] == 0
    assert found["residual_step1_per_mv_uv"] == pytest.approx(tracking_area_residual(50) * math.exp(-0.9 / 50),
                                                              rel=0.03)


def test_model_out_slews(tmp_path):
    table = run_steps(tmp_path, [(600, 224.5, 0.1)], model.UNGUARDED, stop_us=240)
    slope = np.diff(table["out"]) / np.diff(table["time"]) * 1e-6
    assert slope.max() == pytest.approx(model.LOOP_TT["slew_v_us"], rel=1e-6)
    assert table["out"][-1] == pytest.approx(0.6, abs=1e-6)


def test_model_two_cut_phases_b_in_a_row_drop_ready(tmp_path):
    table = run_steps(tmp_path, [(30, 244.5, 0.1), (-30, 264.5, 0.1)], stop_us=280)
    time, ready = table["time"], table["ready"]
    rises = model.guard_events(table)
    assert len(rises) == 2
    assert np.interp(rises[0] + 1e-6, time, ready) == 1
    assert np.interp(rises[1] + 1e-6, time, ready) == 0


def test_model_without_a_step_keeps_out_and_the_guard_still(tmp_path):
    table = run_steps(tmp_path, [], stop_us=260)
    assert not np.any(table["command"]) and not np.any(table["out"])
    assert len(model.guard_events(table, model.ready_rise(table))) == 0


@pytest.mark.parametrize("extra, message", [(("+step_mv=1,2", "+step_at_us=224", "+step_edge_us=0.1"), "differ in length"),
                                            (("+step_mv=1,x", "+step_at_us=224,230", "+step_edge_us=0.1,0.1"),
                                             "not a list of numbers")])
def test_model_bench_step_lists_must_agree(tmp_path, extra, message):
    with pytest.raises(RuntimeError, match=message):
        run_steps(tmp_path, [], extra=extra, stop_us=50)


# the step measure on tables of known steps (tests/test_step.py), as the model writes them

def model_view(table):
    """A step bench table as the model writes its own: inp - inn as vos, controls at 0 and 1, out
    and its command from their levels at the start, the guard low."""
    from test_step import VDD
    moved = table["v(lev)"][0] - table["v(lev)"]
    return {"time": table["time"], "vos": table["v(inp)"] - table["v(inn)"], "switch_a": table["v(xamp.sa)"] / VDD,
            "switch_b": table["v(xamp.sb)"] / VDD, "command": moved, "out": moved.copy(),
            "ready": table["v(ready)"] / VDD, "guard": np.zeros_like(moved)}


def test_step_figures_known_answer():
    from test_step import KNOWN, step_table
    table = model_view(step_table(KNOWN))
    time = table["time"]
    # one pulse before ready, one in the first step's edge
    table["guard"] = np.where(((time > 100e-6) & (time < 100.04e-6)) | ((time > 204.74e-6) & (time < 204.78e-6)), 1.0, 0.0)
    found = model.step_figures(table, 20)
    assert found["vos_max_uv"] == pytest.approx(180, abs=0.2)
    assert found["residual_step1_per_mv_uv"] == pytest.approx(-18.3, abs=0.02)
    assert found["residual_step2_per_mv_uv"] == pytest.approx(-14.7, abs=0.02)
    assert found["inject_mv"] == pytest.approx(20)
    assert found["guard_events"] == 1


def test_step_figures_command_of_the_wrong_sign_fails():
    from test_step import KNOWN, step_table
    table = model_view(step_table(KNOWN))
    table["command"] = -table["command"]
    with pytest.raises(ValueError, match="out moved"):
        model.step_figures(table, 20)


def test_step_figures_without_the_command_fails():
    from test_step import KNOWN, step_table
    table = model_view(step_table(KNOWN))
    del table["command"]
    with pytest.raises(WaveError, match="command"):
        model.step_figures(table, 20)


def test_step_record_known_answer(tmp_path):
    from test_step import KNOWN, step_table
    guarded = model_view(step_table(KNOWN))
    time = guarded["time"]
    guarded["guard"] = np.where((time > 204.74e-6) & (time < 204.78e-6), 1.0, 0.0)
    unguarded = model_view(step_table({205e-6: -2e-3}))
    rows = model.step_record(guarded, unguarded, 185e-6, 300e-6, step=0.5e-6)
    moments = np.array([row[0] for row in rows])
    # the windows run from a gap after each clock edge: the first whole one from 185.04 us
    assert moments[0] == pytest.approx(0.04, abs=1e-6)

    def at(moment):
        return rows[int(np.argmin(np.abs(moments - moment)))]

    # inside the phase B from 195 us, before the step ends at 204.8 us: 5 mV guarded, out not yet moved
    assert at(15.04)[1:] == pytest.approx((0.0, 0.0, 1.0, 0, 5000, -5), abs=0.01)
    # the phase A after it: out 10 mV up, one guard event, -180 uV guarded against -2 mV
    assert at(20.54)[1:] == pytest.approx((10e-3, 10e-3, 0.0, 1, -180, -2000), abs=0.01)
    model.write_step_record(tmp_path, rows)
    lines = (tmp_path / "model_step.csv").read_text().splitlines()
    assert lines[1] == model.STEP_RECORD_HEADER and len(lines) == len(rows) + 2


def test_step_record_outside_the_phases_fails():
    from test_step import KNOWN, step_table
    table = model_view(step_table(KNOWN))
    with pytest.raises(ValueError, match="no whole phase"):
        model.step_record(table, table, 1e-6, 2e-6)


def test_ready_rise_known_and_never():
    from test_step import KNOWN, step_table
    table = model_view(step_table(KNOWN))
    assert model.ready_rise(table) == pytest.approx(165e-6 + 4e-9, abs=21e-9)
    table["ready"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError, match="never rises"):
        model.ready_rise(table)


def test_plusargs_need_the_loop_figures():
    parameters = dict.fromkeys(model.NAMES, 1.0)
    assert set(model.plusargs(parameters)) == set(model.NAMES) | set(model.LOOP_NAMES)
    with pytest.raises(ValueError, match="guard_hi_mv"):
        model.plusargs(parameters, {name: 1.0 for name in model.LOOP_NAMES if name != "guard_hi_mv"})


# the bench's own checks

def bench_module():
    found = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def test_bench_log_stepping_warnings_pass_errors_fail():
    bench = bench_module()
    stepped = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n"
    assert bench.troubles(stepped) == []
    failed = "Warning: source stepping failed\nop simulation(s) aborted\n"
    assert bench.troubles(failed) == ["op simulation(s) aborted"]
    assert len(bench.troubles(stepped + "Error: no such vector v(xamp.nout)\n")) == 1


def test_bench_missing_table_fails(tmp_path):
    bench = bench_module()
    deck = "missing table\nv1 a 0 1\nr1 a 0 1k\n.control\nset wr_vecnames\nop\nwrdata one.txt v(a)\n.endc\n"
    bench.spice(tmp_path, "whole", deck, ["one.txt"])
    with pytest.raises(bench.BenchError, match="no two.txt"):
        bench.spice(tmp_path, "short", deck, ["one.txt", "two.txt"])


def test_bench_cut_at_each_output():
    bench = bench_module()
    for output in ("nout_a", "nout_b"):
        lines = bench.amplifier_lines("t", bench.bench_ports("t", (True, False, False, True)), cut=output).split("\n")
        nulling = [line for line in lines if line.endswith(" null_amp")]
        core = [line for line in lines if line.endswith(" core")]
        assert len(nulling) == 1 and nulling[0].split().count("namp_t") == 1
        assert f"{output}_t" in core[0].split() and f"{output}_t" not in nulling[0].split()
    with pytest.raises(bench.BenchError):
        bench.amplifier_lines("t", bench.bench_ports("t", (True, False, False, True)), cut="nout")


def write_ac(path, frequency, columns):
    """A table as wrdata writes an ac run: frequency, then each complex vector as two columns."""
    names = ["frequency", "frequency"]
    rows = [frequency.real, np.zeros_like(frequency.real)]
    for name, values in columns.items():
        values = np.broadcast_to(np.asarray(values, dtype=complex), frequency.shape)
        names += [name, name]
        rows += [values.real, values.imag]
    np.savetxt(path, np.column_stack(rows), header=" ".join(names), comments="")


def write_point(path, values):
    names = ["a", *values]
    np.savetxt(path, np.array([[1.0, *values.values()]]), header=" ".join(names), comments="")


def test_point_known_gains(tmp_path):
    # A_N 1e4 from nout over inp - inn, A_M 1e5 from out over inn, B_M 0.25 from out over cb
    gain = single_pole(2500, 20.0)
    voltage, current = injection_tables(gain)
    write_ac(tmp_path / "point_voltage.txt", FREQUENCY, {"v(namp_b)": voltage["v(namp)"], "v(nout_b_b)": voltage["v(ncore)"],
                                                         "v(inpb)": voltage["v(namp)"] / 1e4, "v(innb)": 0})
    write_ac(tmp_path / "point_current.txt", FREQUENCY, {"i(vzb)": current["i(vz)"]})
    low = np.array([0.01, 0.1], dtype=complex)
    write_ac(tmp_path / "point_main.txt", low, {"v(outm)": -1e5, "v(innm)": 1})
    write_ac(tmp_path / "point_auxiliary.txt", low, {"v(outm)": 2.5e4, "v(cb_p_m)": 1, "v(cb_n_m)": 0})
    write_point(tmp_path / "point_op.txt", {"v(cb_p_b)": 0.8, "v(cb_n_b)": 0.88, "v(nout_b_b)": 0.8, "v(vref_aux_b)": 0.88})
    found = model.point(tmp_path, 2.0)
    assert found["a_n"] == pytest.approx(1e4, rel=1e-6)
    assert found["a_m"] == pytest.approx(1e5, rel=1e-6)
    assert found["b_m"] == pytest.approx(0.25, rel=1e-6)
    assert found["tau_b_loop_us"] == pytest.approx(1e6 / (2 * math.pi * 50e3), rel=0.01)
    assert found["held_b_mv"] == pytest.approx(-80)


def test_point_reversed_auxiliary_pair_fails(tmp_path):
    test_point_known_gains(tmp_path)
    low = np.array([0.01, 0.1], dtype=complex)
    write_ac(tmp_path / "point_auxiliary.txt", low, {"v(outm)": -2.5e4, "v(cb_p_m)": 1, "v(cb_n_m)": 0})
    with pytest.raises(ValueError):
        model.point(tmp_path, 2.0)


def test_cycles_and_drift_known_answer():
    time = np.arange(0, 200e-6, 10e-9)
    place = np.mod(time - 5e-6, 20e-6)
    switch_a = ((place > 0.04e-6) & (place < 10e-6)).astype(float)
    switch_b = ((place > 10.04e-6) & (place < 20e-6)).astype(float)
    value = np.where((place >= 0.04e-6) & (place < 10.04e-6), 10e-6, -20e-6)
    table = {"time": time, "vos": value, "switch_a": switch_a, "switch_b": switch_b}
    cycles = model.cycle_offsets(table, 4e-6)
    assert cycles[0][0] == 1
    assert cycles[0][1] == pytest.approx(10, abs=0.1)
    assert cycles[0][2] == pytest.approx(-20, abs=0.1)
    assert model.phase_starts(table, "A", 4e-6)[1] == pytest.approx(25.04e-6, abs=1e-8)
    # 0.1 V/s for 50 us is 5 uV
    table["vos"] = 10e-6 + 0.1 * (time - 100e-6) * (time > 100e-6)
    record = model.drift(table, 120e-6, 50e-6)
    assert record[-1][0] == pytest.approx(50)
    assert record[-1][1] - record[0][1] == pytest.approx(5, rel=1e-3)
    with pytest.raises(ValueError):
        model.drift(table, 180e-6, 50e-6)
