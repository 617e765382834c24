"""Tables that ngspice writes with wrdata, and the edges in them."""

import numpy as np


class TableError(ValueError):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name in lower case."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    if not names or not rows:
        raise TableError(f"{path}: no header or no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise TableError(f"{path}: garbled row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise TableError(f"{path}: rows do not match the header of {len(names)} names")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise TableError(f"{path}: a value is not finite or time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def read_columns(path, names):
    """The named columns of a wrdata file, in the order asked."""
    columns = read_table(path)
    if missing := [name for name in names if name.lower() not in columns]:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    return [columns[name.lower()] for name in names]


def rising_edges(time, value, threshold):
    """Times at which value rises through threshold, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    index = np.nonzero((value[:-1] < threshold) & (value[1:] >= threshold))[0]
    share = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])
