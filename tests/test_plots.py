import shutil
from pathlib import Path

import numpy as np
import pytest

from telzero import plots

CASES = Path(__file__).parent / "cases"


def test_read_sweep_known_case():
    sweep = plots.read_sweep(CASES / "model_sweep.csv")
    injected, transistor, model = sweep["B"]
    assert list(injected) == [-20, -10, 0, 10, 20]
    assert transistor[0] == 39.8 and model[-1] == -22.4
    assert list(sweep["A"][1]) == [22.5, 15.0, 7.4, -0.4, -7.8]


def test_read_sweep_missing_or_garbled_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no model sweep"):
        plots.read_sweep(tmp_path / "model_sweep.csv")
    with pytest.raises(plots.PlotError, match=":3:"):
        plots.read_sweep(CASES / "model_sweep_garbled.csv")
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("injected,phase,transistors,model\n0,A,1,1\n")
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_sweep(wrong)


def model_root(tmp_path, corners):
    for corner in corners:
        place = tmp_path / "spec" / "model" / corner
        place.mkdir(parents=True)
        shutil.copy(CASES / "model_sweep.csv", place / "model_sweep.csv")
    return tmp_path


def test_model_plot_is_small(tmp_path):
    root = model_root(tmp_path / "run", plots.CORNERS)
    output = tmp_path / "offset_model.png"
    plots.model_sweep(root, output, "test case")
    data = output.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert (width, height) == (800, 500)
    assert len(data) < 100_000


def test_model_plot_with_a_corner_missing_fails(tmp_path):
    root = model_root(tmp_path / "run", plots.CORNERS[:3])
    with pytest.raises(plots.PlotError, match="ff_hot"):
        plots.model_sweep(root, tmp_path / "offset_model.png", "test case")


def test_read_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("idd_ua = 87.7584\nready_cycles = 17\n")
    assert plots.read_figures(log) == {"idd_ua": 87.7584, "ready_cycles": 17.0}
    log.write_text("idd_ua = 87.7584\nTraceback (most recent call last):\n")
    with pytest.raises(plots.PlotError, match=":2:"):
        plots.read_figures(log)
    with pytest.raises(plots.PlotError, match="no such log"):
        plots.read_figures(tmp_path / "none.log")


def test_supply_from_the_deck(tmp_path):
    (tmp_path / "run.sp").write_text("* run at ss_hot\n.param vdd=1.71\n")
    assert plots.supply(tmp_path) == pytest.approx(1.71)
    (tmp_path / "run.sp").write_text("* run at ss_hot\n")
    with pytest.raises(plots.PlotError, match="vdd"):
        plots.supply(tmp_path)


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_glitch_plot_and_a_run_without_phase_b_fails(tmp_path):
    from test_sheet_figures import glitch_table
    for gain in ("2", "10"):
        place = tmp_path / "sheet" / "spec" / f"glitch_gain{gain}" / "tt"
        place.mkdir(parents=True)
        write_table(place / "glitch.txt", glitch_table(0.4e-3, 0.1e-3))
    plots.glitch(tmp_path / "sheet", tmp_path / "glitch.png", "test case")
    assert (tmp_path / "glitch.png").stat().st_size < 100_000
    table = glitch_table(0.4e-3, 0.1e-3)
    table["v(xtz.xamp.sb)"] = np.zeros_like(table["time"])
    write_table(tmp_path / "sheet" / "spec" / "glitch_gain10" / "tt" / "glitch.txt", table)
    with pytest.raises(plots.PlotError, match="A to B"):
        plots.glitch(tmp_path / "sheet", tmp_path / "glitch.png", "test case")


def test_read_record_known_case():
    cycles, phase_a, phase_b = plots.read_record(CASES / "model_settling.csv")
    assert list(cycles) == [1, 2, 3, 4]
    assert phase_a[1] == -495.9 and phase_b[1] == -153.8
    moments, drift = plots.read_record(CASES / "model_drift.csv")
    assert list(moments) == [0, 10, 20] and drift[-1] == -12.7


def test_read_record_missing_garbled_or_not_the_model_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no model record"):
        plots.read_record(tmp_path / "model_drift.csv")
    lines = (CASES / "model_drift.csv").read_text().splitlines()
    garbled = tmp_path / "model_drift.csv"
    garbled.write_text("\n".join(lines[:3] + ["10.0,nan"]) + "\n")
    with pytest.raises(plots.PlotError, match=":4:"):
        plots.read_record(garbled)
    garbled.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(plots.PlotError, match="note"):
        plots.read_record(garbled)
    swapped = tmp_path / "model_settling.csv"
    swapped.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_record(swapped)


def test_model_records_plot_is_small(tmp_path):
    for name in ("model_settling.csv", "model_drift.csv"):
        shutil.copy(CASES / name, tmp_path / name)
    output = tmp_path / "model_records.png"
    plots.model_records(tmp_path, output, "case")
    assert output.stat().st_size < 100_000


def test_read_step_record_known_case():
    moments, command, out, phase_b, events, guarded, unguarded = plots.read_record(CASES / "model_step.csv")
    assert moments[0] == pytest.approx(0.744) and command[-1] == pytest.approx(0.2955)
    assert events[-1] == 1 and set(phase_b) == {0, 1}
    assert guarded[21] == pytest.approx(-3.883) and unguarded[21] == pytest.approx(-1722.3954)


def test_model_step_plot_is_small(tmp_path):
    shutil.copy(CASES / "model_step.csv", tmp_path / "model_step.csv")
    output = tmp_path / "model_step.png"
    plots.model_step(tmp_path, output, "case")
    data = output.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert (int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")) == (800, 500)
    assert len(data) < 100_000


def test_model_step_plot_without_a_step_or_with_a_column_short_fails(tmp_path):
    lines = (CASES / "model_step.csv").read_text().splitlines()
    still = [line.split(",") for line in lines[2:]]
    for row in still:
        row[1] = "0.000000"
    (tmp_path / "model_step.csv").write_text("\n".join(lines[:2] + [",".join(row) for row in still]) + "\n")
    with pytest.raises(plots.PlotError, match="never steps"):
        plots.model_step(tmp_path, tmp_path / "model_step.png", "case")
    (tmp_path / "model_step.csv").write_text("\n".join(lines[:3] + [lines[3].rsplit(",", 1)[0]]) + "\n")
    with pytest.raises(plots.PlotError, match=":4:"):
        plots.model_step(tmp_path, tmp_path / "model_step.png", "case")
