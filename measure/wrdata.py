"""Reader for ngspice wrdata files."""

import numpy as np


class SimulationOutputError(RuntimeError):
    """Raised when simulator output is missing or cannot be read."""


def read_wrdata(path, names):
    """Return {name: array} for the named columns of a wrdata file.

    The file must be written with wr_singlescale and wr_vecnames set, so that
    its first line names every column. A missing file, a missing column, a
    short or non-numeric row, or an empty table raises SimulationOutputError.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SimulationOutputError(f"cannot read {path}: {error}") from error

    if not header:
        raise SimulationOutputError(f"{path} has no header line")
    if not rows:
        raise SimulationOutputError(f"{path} has no data rows")

    # check every row before converting
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise SimulationOutputError(
                f"{path} line {number} has {len(row)} fields, expected {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise SimulationOutputError(f"{path} holds a non-numeric field: {error}") from error
    if not np.all(np.isfinite(table)):
        raise SimulationOutputError(f"{path} holds a non-finite value")

    lower = [name.lower() for name in header]
    columns = {}
    for name in names:
        if name.lower() not in lower:
            raise SimulationOutputError(f"{path} has no column {name}")
        columns[name] = table[:, lower.index(name.lower())]
    return columns
