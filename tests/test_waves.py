from pathlib import Path

import numpy as np
import pytest

from telzero import waves

CASES = Path(__file__).parent / "cases"


def test_complex_columns_pair_up():
    table = waves.read(CASES / "ac_small.txt")
    assert set(table) == {"frequency", "v(out)", "v(inn)"}
    assert table["v(out)"][1] == pytest.approx(-995.03719 + 99.503719j)
    assert np.isrealobj(table["frequency"])


@pytest.mark.parametrize("name", ["ac_garbled.txt", "ac_short_row.txt", "absent.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(waves.WaveError):
        waves.read(CASES / name)


def test_missing_vector_fails():
    table = waves.read(CASES / "ac_small.txt")
    with pytest.raises(waves.WaveError):
        waves.need(table, "v(out)", "v(fb)")
