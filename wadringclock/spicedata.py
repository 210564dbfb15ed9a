"""Waveform files and logs written by ngspice."""

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names=None):
    """Read a file written with wr_singlescale and wr_vecnames set.

    Returns a dict of arrays keyed by vector name; the first column is
    the scale (usually 'time').
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error

    if not header:
        raise WaveformError(f"{path}: no header line; set wr_vecnames before wrdata")
    if not rows:
        raise WaveformError(f"{path}: no data rows")

    bad = [index for index, row in enumerate(rows) if len(row) != len(header)]
    if bad:
        raise WaveformError(f"{path}: row {bad[0] + 2} has {len(rows[bad[0]])} fields, header has {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed number: {error}") from error
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite value")

    data = {name.lower(): table[:, column] for column, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in data:
            raise WaveformError(f"{path}: vector {name} missing (have {', '.join(header)})")
    scale = data[header[0].lower()]
    if np.any(np.diff(scale) < 0):
        raise WaveformError(f"{path}: scale {header[0]} is not monotonic")
    return data


def initial_solution(path):
    """Node voltages of the initial transient solution that ngspice prints to a batch log."""
    try:
        lines = open(path, errors="replace").read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    try:
        start = [line.strip() for line in lines].index("Initial Transient Solution")
    except ValueError:
        raise WaveformError(f"{path}: no initial transient solution") from None

    # name and value lines after the column heads, up to the first blank line
    heads = next((index for index in range(start + 1, min(start + 6, len(lines)))
                  if lines[index].split() == ["Node", "Voltage"]), None)
    if heads is None:
        raise WaveformError(f"{path}: no column heads in the initial solution")
    values = {}
    for line in lines[heads + 2:]:
        fields = line.split()
        if not fields:
            break
        if len(fields) != 2:
            raise WaveformError(f"{path}: unparsed line in the initial solution: {line.strip()}")
        try:
            value = float(fields[1])
        except ValueError:
            raise WaveformError(f"{path}: unparsed number in the initial solution: {line.strip()}") from None
        if "#" not in fields[0]:
            values[fields[0].lower()] = value
    if not values:
        raise WaveformError(f"{path}: empty initial solution")
    if not all(np.isfinite(list(values.values()))):
        raise WaveformError(f"{path}: non-finite node voltage in the initial solution")
    return values
