"""Waveform files written by ngspice's wrdata."""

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
