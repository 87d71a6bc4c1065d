"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

import numpy as np


class TableError(ValueError):
    pass


def read_table(path, rows=2):
    """Return the column names and the data of one wrdata file with at least `rows` rows.

    Complex vectors take two columns under one name (real, imaginary). An operating point
    is a table of one row.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if len(lines) < rows + 1:
        raise TableError(f"{path}: fewer than {rows} data rows")
    names, rows = lines[0], lines[1:]
    width = len(names)
    try:
        data = np.array([[float(value) for value in row] for row in rows if len(row) == width])
    except ValueError as error:
        raise TableError(f"{path}: a value is not a number") from error
    if len(data) != len(rows):
        raise TableError(f"{path}: a row does not have {width} columns")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: a value is not finite")
    return names, data


def read_transient(path):
    """A transient table: its names, its data, and the time column."""
    names, data = read_table(path)
    if names[0] != "time":
        raise TableError(f"{path}: first column is not time")
    return names, data, data[:, 0]


def real_columns(names, data, wanted):
    """Pick real columns by name, in the order asked."""
    picked = []
    for name in wanted:
        if names.count(name) != 1:
            raise TableError(f"column {name} missing or not real")
        picked.append(data[:, names.index(name)])
    return picked


def complex_columns(names, data, wanted):
    """Pick complex columns (a name given twice) in the order asked."""
    picked = []
    for name in wanted:
        if names.count(name) != 2:
            raise TableError(f"column {name} missing or not complex")
        column = names.index(name)
        picked.append(data[:, column] + 1j * data[:, column + 1])
    return picked
