import math
from pathlib import Path

import numpy as np


def read_wrdata(path) -> dict[str, np.ndarray]:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Keys are the vector names as ngspice wrote them, e.g. "time", "v(a)",
    "i(vdd)" or "vdd#branch".
    """
    path = Path(path)
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # ngspice writes an expression vector such as "v(a) - v(b)" with its
    # blanks, which then fails the field count, so name those with let first
    names = lines[0][1].split()
    if names[0] != "time":
        raise ValueError(f"{path}: first column is {names[0]!r}, not time "
                         "(was wr_vecnames set for a transient?)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names {names}")
    if len(lines) < 2:
        raise ValueError(f"{path}: header without data")

    # rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields for "
                             f"{len(names)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)

    table = np.array(rows, dtype=float)
    stalled = np.flatnonzero(np.diff(table[:, 0]) <= 0)
    if stalled.size:
        number = lines[stalled[0] + 2][0]
        raise ValueError(f"{path}:{number}: time does not increase")
    return {name: table[:, i] for i, name in enumerate(names)}
