import os
from pathlib import Path

import numpy as np


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_numeric(path, width, min_rows=1):
    """Read an ngspice wrdata file as a finite numeric table of a known width."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is not numeric: {error}") from None
    if table.shape[0] < min_rows or table.shape[1] != width:
        raise ValueError(f"{path} has shape {table.shape}, expected {width} columns")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a value that is not finite")
    return table


def read_columns(path, columns):
    """Read an ngspice wrdata file: pairs of (scale, value) columns, one pair a vector."""
    table = read_numeric(path, 2 * len(columns))
    data = {"time": table[:, 0]}
    for index, name in enumerate(columns):
        data[name] = table[:, 2 * index + 1]
    return data


def read_table(path, names):
    """Read a table that a deck echoes: a header line of column names, then one row a record."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != list(names):
        raise ValueError(f"{path} does not start with the header {' '.join(names)}")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path} holds a word that is not a number: {error}") from None
    if rows.ndim != 2 or rows.shape[0] == 0 or rows.shape[1] != len(names):
        raise ValueError(f"{path} has no complete rows")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path} holds a value that is not finite")
    return {name: rows[:, index] for index, name in enumerate(names)}


def sample(time, values, at):
    """Linear interpolation at the given times; a time outside the record is an error."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.min() < time[0] or at.max() > time[-1]:
        raise ValueError(f"sample time outside the record {time[0]:.3g} .. {time[-1]:.3g} s")
    return np.interp(at, time, values)


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(values[np.argmax(np.abs(values))])


def report(name, value, digits=4):
    if value is None or not np.isfinite(value):
        raise ValueError(f"{name} has no finite value")
    print(f"{name} = {value:.{digits}g}")
