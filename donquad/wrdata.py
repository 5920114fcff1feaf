# ----------------------------------------------------------------------
# wrdata.py  reader for ngspice wrdata tables
# ----------------------------------------------------------------------
import os

import numpy as np

from .measure import MeasureError


def read(path, names):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict from each asked name (and the scale, under its own name) to a vector.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as table:
        lines = [line.split() for line in table if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: table is empty or cut short")
    header = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
    data = np.array(rows)
    columns = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    return columns
