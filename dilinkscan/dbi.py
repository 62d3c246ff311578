"""DC bus inversion for a byte: eight DQ lines and DBI, at most four zeros a UI."""

import numpy as np

DATA_LINES = 8
MOST_ZEROS = 4


def _bits(bits, width, name):
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[1] != width:
        raise ValueError(f"{name} of shape {bits.shape} is not UIs by {width} lines")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} hold values other than 0 and 1")
    return bits.astype(np.int8)


def encode(data):
    """Lines DQ0 to DQ7 and DBI for data[ui, line]; DBI low marks an inverted UI.

    A POD line draws current only while low, so a UI with more than four zeros is sent inverted.
    """
    data = _bits(data, DATA_LINES, "data")
    invert = (DATA_LINES - data.sum(axis=1)) > MOST_ZEROS
    lines = np.empty((data.shape[0], DATA_LINES + 1), dtype=np.int8)
    lines[:, :DATA_LINES] = data ^ invert[:, None]
    lines[:, DATA_LINES] = ~invert
    return lines


def decode(lines):
    lines = _bits(lines, DATA_LINES + 1, "lines")
    return lines[:, :DATA_LINES] ^ (lines[:, DATA_LINES] == 0)[:, None].astype(np.int8)


def idle(data):
    """The byte with bus inversion off: the data as it is and DBI held high."""
    data = _bits(data, DATA_LINES, "data")
    return np.concatenate([data, np.ones((data.shape[0], 1), dtype=np.int8)], axis=1)
