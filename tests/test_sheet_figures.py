import numpy as np
import pytest

from telzero import figures, waves

VDD = 1.8
STEP = 10e-9
PERIOD = 10e-6
GAP = 40e-9


def glitch_table(ab_pp, ba_pp, ready_from=30e-6, growth=0.0):
    """Phases A and B alternating each period from 5 us, a gap before each; out steps up by the glitch for
    0.5 us after each change, so its peak to peak is the glitch, scaled by 1 + growth for each period."""
    time = np.arange(0, 100e-6, STEP)
    index = np.floor((time - 5e-6) / PERIOD).astype(int)
    inside = (time - 5e-6 - index * PERIOD) > GAP
    running = time >= 5e-6
    phase_b = np.where(running & inside & (index % 2 == 1), VDD, 0.0)
    phase_a = np.where(running & inside & (index % 2 == 0), VDD, 0.0)
    since = time - 5e-6 - index * PERIOD
    kick = (since > GAP) & (since < GAP + 0.5e-6) & running
    out = 0.9 + np.where(kick, np.where(index % 2 == 1, ab_pp, ba_pp) * (1 + growth * index), 0.0)
    ready = np.where(time > ready_from, VDD, 0.0)
    return {"time": time, "v(out)": out, "v(ready)": ready, "v(xtz.xamp.sa)": phase_a, "v(xtz.xamp.sb)": phase_b}


@pytest.mark.parametrize("ab, ba", [(0.4e-3, 0.1e-3), (0.1e-3, 0.4e-3)])
def test_glitch_each_kind_and_the_worse(ab, ba):
    found = figures.glitch_bench(glitch_table(ab, ba), VDD)
    assert found["glitch_ab_mv"] == pytest.approx(ab * 1e3, rel=1e-6)
    assert found["glitch_ba_mv"] == pytest.approx(ba * 1e3, rel=1e-6)
    assert found["glitch_mv"] == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("growth", [0.1, -0.05])
def test_glitch_takes_the_largest_of_the_last_three(growth):
    # changes A to B start periods 1, 3, 5, 7, 9, changes B to A periods 2, 4, 6, 8
    found = figures.glitch_bench(glitch_table(0.4e-3, 0.1e-3, growth=growth), VDD)
    ab = max(0.4 * (1 + growth * index) for index in (5, 7, 9))
    ba = max(0.1 * (1 + growth * index) for index in (4, 6, 8))
    assert found["glitch_ab_mv"] == pytest.approx(ab, rel=1e-6)
    assert found["glitch_ba_mv"] == pytest.approx(ba, rel=1e-6)


def test_glitch_counts_only_changes_with_ready_high():
    with pytest.raises(ValueError, match="ready high"):
        figures.glitch_bench(glitch_table(0.4e-3, 0.1e-3, ready_from=80e-6), VDD)


def test_glitch_missing_vector_fails():
    table = glitch_table(0.4e-3, 0.1e-3)
    del table["v(ready)"]
    with pytest.raises(waves.WaveError):
        figures.glitch_bench(table, VDD)


FREQUENCY = np.logspace(-1, 8, 181)


def noise_tables(white_r, flicker_b, vref):
    """State r white; state b flicker, density flicker_b / sqrt(f); vref_aux white."""
    return {"r": {"frequency": FREQUENCY, "inoise_spectrum": np.full_like(FREQUENCY, white_r)},
            "b": {"frequency": FREQUENCY, "inoise_spectrum": flicker_b / np.sqrt(FREQUENCY)},
            "vref_r": {"frequency": FREQUENCY, "onoise_spectrum": np.full_like(FREQUENCY, vref)},
            "vref_b": {"frequency": FREQUENCY, "onoise_spectrum": np.full_like(FREQUENCY, 2 * vref)}}


def test_noise_known_answers():
    found = figures.noise_bench(noise_tables(20e-9, 1e-6, 100e-9), 27.0)
    assert found["en_r_1k_nv"] == pytest.approx(20.0, rel=1e-6)
    assert found["en_r_band_uv"] == pytest.approx(20e-3 * np.sqrt(1e4 - 0.1), rel=1e-6)
    assert found["en_b_10k_nv"] == pytest.approx(10.0, rel=1e-6)
    # 1/f power integrates to a log: (1 uV)^2 ln(1e4 / 0.1)
    assert found["en_b_band_uv"] == pytest.approx(np.sqrt(np.log(1e5)), rel=2e-3)
    # Simpson's rule in ln f leaves 4e-6 of a white band whose lower edge falls between points
    assert found["vref_r_above_50k_uv"] == pytest.approx(0.1 * np.sqrt(1e8 - 5e4), rel=1e-5)
    assert found["vref_b_above_50k_uv"] == pytest.approx(2 * found["vref_r_above_50k_uv"], rel=1e-6)
    assert found["ktc_plate_uv"] == pytest.approx(32.19, abs=0.01)
    assert figures.noise_bench(noise_tables(20e-9, 1e-6, 100e-9), 125.0)["ktc_plate_uv"] == pytest.approx(37.07, abs=0.01)


def test_band_rms_outside_the_sweep_fails():
    with pytest.raises(ValueError, match="outside"):
        figures.band_rms(FREQUENCY, np.ones_like(FREQUENCY), 0.01, 10.0)


def test_noise_negative_density_and_missing_table_fail():
    tables = noise_tables(20e-9, 1e-6, 100e-9)
    tables["r"]["inoise_spectrum"][50] = -1e-9
    with pytest.raises(ValueError, match="not positive"):
        figures.noise_bench(tables, 27.0)
    tables = noise_tables(20e-9, 1e-6, 100e-9)
    del tables["vref_b"]["onoise_spectrum"]
    with pytest.raises(waves.WaveError):
        figures.noise_bench(tables, 27.0)


def swing_table(low_edge, high_edge, kick_at=None):
    """Level ramp as the swing bench: quiet at mid-supply, fast to 0.3 V, slow to the bottom, back, the
    same to the top; the error leaves its mid value by 1 mV per 10 mV of out past each edge."""
    mid = -VDD / 2
    points = [(0, mid), (20e-6, mid), (620e-6, -0.3), (4120e-6, 0.05), (4170e-6, mid), (4190e-6, mid),
              (4790e-6, 0.3 - VDD), (8290e-6, -VDD - 0.05)]
    time = np.arange(0, 8290e-6, 1e-6)
    level = np.interp(time, *zip(*points))
    out = np.clip(-level, 0.01, VDD - 0.03)
    error = -30e-6 + 0.1 * (np.clip(low_edge - out, 0, None) - np.clip(out - high_edge, 0, None))
    if kick_at is not None:
        error[np.argmin(np.abs(out - kick_at) + (time < 620e-6))] += 1e-3
    return {"time": time, "v(lev)": level, "v(out)": out, "v(inp)": error / 2, "v(inn)": -error / 2}


@pytest.mark.parametrize("low, high", [(0.04, 1.76), (0.08, 1.70)])
def test_swing_edges(low, high):
    found = figures.swing_bench(swing_table(low, high), VDD)
    # 100 uV at 0.1 V/V lies 1 mV past each edge
    assert found["swing_low_mv"] == pytest.approx((low - 1e-3) * 1e3, abs=0.25)
    assert found["swing_high_mv"] == pytest.approx((VDD - high - 1e-3) * 1e3, abs=0.25)
    assert found["error_mid_uv"] == pytest.approx(-30.0, abs=1e-6)
    assert found["error_low_edge_uv"] == pytest.approx(0.0, abs=1e-6)


def test_swing_ignores_a_kick_inside_the_range():
    found = figures.swing_bench(swing_table(0.04, 1.76, kick_at=0.07), VDD)
    assert found["swing_low_mv"] == pytest.approx(39.0, abs=0.25)


def test_swing_error_that_never_departs_fails():
    table = swing_table(0.04, 1.76)
    table["v(inp)"] = np.full_like(table["time"], -15e-6)
    table["v(inn)"] = np.full_like(table["time"], 15e-6)
    with pytest.raises(ValueError, match="does not depart"):
        figures.swing_bench(table, VDD)


def test_swing_without_a_quiet_start_fails():
    table = swing_table(0.04, 1.76)
    table["v(lev)"] = table["v(lev)"] + np.linspace(0, 0.1, len(table["time"]))
    with pytest.raises(ValueError, match="quiet"):
        figures.swing_bench(table, VDD)


@pytest.mark.parametrize("corner", [30.0, 3e3])
def test_band_rms_single_pole_known_answer(corner):
    # power S0^2 / (1 + (f / fc)^2) integrates to S0^2 fc (atan(fh / fc) - atan(fl / fc))
    density = 10e-9 / np.sqrt(1 + (FREQUENCY / corner) ** 2)
    low, high = 1.0, 1e5
    exact = 10e-9 * np.sqrt(corner * (np.arctan(high / corner) - np.arctan(low / corner)))
    assert figures.band_rms(FREQUENCY, density, low, high) == pytest.approx(exact, rel=1e-5)


def test_band_rms_edges_between_samples():
    # a white density over a band whose edges fall between sweep points, in both orders of size
    assert figures.band_rms(FREQUENCY, np.full_like(FREQUENCY, 3e-9), 0.37, 4.3e4) == pytest.approx(
        3e-9 * np.sqrt(4.3e4 - 0.37), rel=1e-4)
    assert figures.band_rms(FREQUENCY, np.full_like(FREQUENCY, 3e-9), 4.3e3, 4.3e4) == pytest.approx(
        3e-9 * np.sqrt(4.3e4 - 4.3e3), rel=1e-4)


def test_band_rms_falling_frequency_fails():
    with pytest.raises(ValueError, match="rise"):
        figures.band_rms(FREQUENCY[::-1], np.ones_like(FREQUENCY), 1.0, 10.0)
