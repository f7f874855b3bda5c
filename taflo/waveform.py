# ----------------------------------------------------------------------------
# waveform.py  Reader for ngspice wrdata tables
# ----------------------------------------------------------------------------
"""Read the tables that the benches write with ngspice's wrdata.

The decks set ``wr_singlescale`` and ``wr_vecnames``, so a table is one header
line of vector names followed by rows of numbers, time first.
"""

import numpy as np


class WaveformError(ValueError):
    """A table is missing, garbled or lacks a vector that was asked for."""


def read(path, names):
    """Return {name: array} for the time column and each named vector."""
    try:
        with open(path) as table:
            header = table.readline().split()
            rows = table.read()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None

    if not header or header[0] != "time":
        raise WaveformError(f"{path}: header does not start with time")
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}: no vector {', '.join(missing)}")

    # Parse rows
    try:
        data = np.array(rows.split(), dtype=float)
    except ValueError:
        raise WaveformError(f"{path}: a value is not a number") from None
    if data.size % len(header):
        raise WaveformError(f"{path}: rows do not match the header")
    data = data.reshape(-1, len(header))
    if len(data) < 2:
        raise WaveformError(f"{path}: fewer than two rows")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")

    # Check time axis
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time goes backwards")

    table = {"time": time}
    for name in names:
        table[name] = data[:, header.index(name)]
    return table
