"""Tables written by ngspice's wrdata with wr_vecnames and wr_singlescale."""

from pathlib import Path

import numpy as np


class DataError(Exception):
    """A table that is missing, cut short or garbled."""


def text(path, missing="no such file"):
    """The text of a file, or a DataError that says what is missing."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: {missing}")
    return path.read_text(errors="replace")


def read(path, *names):
    """{vector: array} of the table at path; a complex vector fills two columns under one name.

    Every name asked for must be there, and every number must be finite.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file; the deck did not write it")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise DataError(f"{path}: a row has {next(len(row) for row in rows if len(row) != len(header))} columns, the header {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise DataError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: a value is not finite")

    vectors, column = {}, 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    if missing := [name for name in names if name not in vectors]:
        raise DataError(f"{path}: no vector {', '.join(missing)} (it has {', '.join(vectors)})")
    return vectors
