# ----------------------------------------------------------------------
# wrdata.py  reader for ngspice wrdata tables
# ----------------------------------------------------------------------
import os

import numpy as np

from .measure import MeasureError


def _table(path, names):
    """Header and rows of a wrdata table, every field a finite number and
    every asked name among the columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as table:
        lines = [line.split() for line in table if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: table is empty")
    header = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        if not all(np.isfinite(values)):
            raise MeasureError(f"{path}:{number}: nan or inf in {' '.join(fields)}")
        rows.append(values)
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    return header, rows


def read(path, names):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict from each asked name (and the scale, under its own name) to a vector.
    """
    header, rows = _table(path, names)
    if len(rows) < 2:
        raise MeasureError(f"{path}: table is empty or cut short")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(header)}


def read_point(path, names):
    """One operating point written by wrdata after op: a dict from each asked name to a number."""
    header, rows = _table(path, names)
    if len(rows) != 1:
        raise MeasureError(f"{path}: {len(rows)} rows where one operating point was written")
    point = dict(zip(header, rows[0]))
    return {name: point[name.lower()] for name in names}


def read_raw(path):
    """Real vectors of an ASCII rawfile (set filetype=ascii, write): names and a points x vectors array."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such rawfile")
    with open(path) as raw:
        lines = raw.read().splitlines()
    fields = {}
    for number, line in enumerate(lines):
        key, sep, value = line.partition(":")
        if key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
        if line.startswith("Variables:"):
            names_at = number + 1
        if line.startswith("Values:"):
            values_at = number + 1
            break
    else:
        raise MeasureError(f"{path}: no Values section")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header lacks its variable or point count") from None
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: only real rawfiles are read")
    names = [line.split()[1] for line in lines[names_at:names_at + count]]
    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values where {points * (count + 1)} were expected")
    try:
        data = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    return names, data
