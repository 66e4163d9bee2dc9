import math

import numpy as np


class TableError(ValueError):
    pass


def finite(text, number, line):
    try:
        value = float(text)
    except ValueError as error:
        raise TableError(f"line {number}: cannot read {line!r}") from error
    if not math.isfinite(value):
        raise TableError(f"line {number}: {line!r} is not a finite number")
    return value


def read_columns(text, columns):
    """Parse a wrdata sweep: a header naming the sweep and the columns, then rows of volts and one value a column.

    Returns the swept voltages in ascending order and an array of one row a column.
    """
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise TableError("sweep is empty")
    number, header = lines[0]
    expected = ["v-sweep", *columns]
    if header.split() != expected:
        raise TableError(f"line {number}: header {header!r} is not {' '.join(expected)!r}")
    points = {}
    for number, line in lines[1:]:
        words = line.split()
        if len(words) != len(expected):
            raise TableError(f"line {number}: cannot read {line!r}")
        volts, *values = (finite(word, number, line) for word in words)
        if volts in points:
            raise TableError(f"line {number}: {volts} V given twice")
        points[volts] = values
    voltages = np.array(sorted(points))
    return voltages, np.array([points[volts] for volts in voltages]).reshape(len(voltages), len(columns)).T


def read_sweep(text, column):
    """Parse a wrdata sweep of one current column: a header naming the sweep and the column, then 'volts amps' rows."""
    voltages, values = read_columns(text, [column])
    return voltages, values[0]


def headroom_slope(voltages, currents, polarity):
    """Least-squares slope of a cell's current against the headroom from its own rail (A/V)."""
    headroom = voltages if polarity == "n" else -voltages
    headroom = headroom - headroom.mean()

    # relative to one point, so that a flat table gives a slope of exactly zero
    change = currents - currents[0]
    return float(np.sum(headroom * (change - change.mean())) / np.sum(headroom ** 2))
