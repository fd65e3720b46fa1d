"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read(path):
    """Return {name: array}; a name written twice in a row (real, imaginary) becomes one complex array."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such table")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise WaveError(f"{path}: no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(names):
            raise WaveError(f"{path}:{number}: {len(row)} columns, header has {len(names)}")
        rows.append(row)
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")

    table, column = {}, 0
    while column < len(names):
        name = names[column].lower()
        if column + 1 < len(names) and names[column + 1].lower() == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def need(table, *names):
    missing = [name for name in names if name.lower() not in table]
    if missing:
        raise WaveError(f"the table lacks {', '.join(missing)}")
    return [table[name.lower()] for name in names]
