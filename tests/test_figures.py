import numpy as np
import pytest

from telzero import figures, loop, waves

FREQUENCY = np.logspace(-1, 8, 181)
S = 2j * np.pi * FREQUENCY


def two_pole(a0, pole1, pole2):
    return a0 / ((1 + S / (2 * np.pi * pole1)) * (1 + S / (2 * np.pi * pole2)))


def ac_tables(gain_r, gain_b, supply_r, supply_b):
    inverting = np.full_like(S, 1e-3)
    input_table = {"frequency": FREQUENCY, "v(outr)": -gain_r * inverting, "v(innr)": inverting,
                   "v(outb)": -gain_b * inverting, "v(innb)": inverting}
    supply_table = {"frequency": FREQUENCY, "v(outr)": supply_r, "v(outb)": supply_b, "v(vdd)": np.ones_like(S)}
    return input_table, supply_table


@pytest.mark.parametrize("swap", [False, True])
def test_ac_prints_the_worse_state(swap):
    # r: 80 dB, crossing near 1 MHz with a 2 MHz second pole; b: 100 dB, crossing near 100 kHz, far poles
    first, second = two_pole(1e4, 100.0, 2e6), two_pole(1e5, 1.0, 1e8)
    supply_first, supply_second = np.full_like(S, 1e-1), np.full_like(S, 1.0)
    crossing_first, margin_first = loop.margin(FREQUENCY, first)
    crossing_second, margin_second = loop.margin(FREQUENCY, second)
    assert margin_first < 70 < margin_second and crossing_second < crossing_first
    if swap:
        first, second, supply_first, supply_second = second, first, supply_second, supply_first
    found = figures.ac(*ac_tables(first, second, supply_first, supply_second))
    assert found["a0_db"] == pytest.approx(80.0, abs=0.01)
    assert found["pm_deg"] == pytest.approx(margin_first, abs=1e-9)
    assert found["ugb_mhz"] == pytest.approx(crossing_second / 1e6, rel=1e-9)
    # psrr at 10 kHz: the 80 dB gain over a supply gain of 0.1, and the 100 dB gain over 1
    psrr = [20 * np.log10(abs(1e4 / (1 + 1e4j / 100)) / 0.1), 20 * np.log10(abs(1e5 / (1 + 1e4j)) / 1.0)]
    assert found["psrr_10k_db"] == pytest.approx(min(psrr), abs=0.05)


def test_ac_ugb_factor_of_two():
    one = figures.ac(*ac_tables(two_pole(1e4, 100.0, 1e9), two_pole(1e4, 100.0, 1e9), np.ones_like(S), np.ones_like(S)))
    two = figures.ac(*ac_tables(two_pole(2e4, 100.0, 1e9), two_pole(2e4, 100.0, 1e9), np.ones_like(S), np.ones_like(S)))
    assert one["ugb_mhz"] == pytest.approx(1.0, rel=0.01)
    assert two["ugb_mhz"] / one["ugb_mhz"] == pytest.approx(2.0, rel=0.01)


def test_ac_missing_vector_fails():
    input_table, supply_table = ac_tables(*(np.ones_like(S),) * 4)
    del supply_table["v(vdd)"]
    with pytest.raises(waves.WaveError):
        figures.ac(input_table, supply_table)


def nulling_tables(gains, output_resistance=1e9):
    voltage_table, current_table = {"frequency": FREQUENCY}, {"frequency": FREQUENCY}
    load = 1 / (S * 4e-12)
    for name, gain in gains.items():
        v_b = load / ((gain + 1) * load + output_resistance)
        voltage_table[f"v(namp{name})"], voltage_table[f"v(ncore{name})"] = v_b - 1, v_b
        v_b = 1 / ((gain + 1) / output_resistance + 1 / load)
        current_table[f"i(vz{name})"] = (gain + 1) * v_b / output_resistance
    return voltage_table, current_table


def test_nulling_lowest_margin_and_positive_feedback():
    gains = {"a": two_pole(1e4, 10.0, 1e7), "b1": two_pole(1e4, 10.0, 2e5), "b10": two_pole(1e4, 10.0, 3e6)}
    found = figures.nulling(*nulling_tables(gains))
    _, expected = loop.margin(FREQUENCY, two_pole(1e4, 10.0, 2e5) * (1 / (S * 4e-12)) / (1 / (S * 4e-12) + 1e9))
    assert found["pm_deg"] == pytest.approx(found["pm_b1_deg"])
    assert found["pm_deg"] == pytest.approx(expected, abs=0.2)
    assert found["t0_a_sign"] == 1.0
    gains["a"] = -gains["a"]
    found = figures.nulling(*nulling_tables(gains))
    assert found["pm_deg"] == loop.NO_MARGIN and found["t0_a_sign"] == -1.0
