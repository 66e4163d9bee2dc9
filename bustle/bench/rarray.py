import os
import sys
from pathlib import Path

import numpy as np

from bustle.bench.tables import TableError, finite
from bustle.params import ResistorArray, lookup

TABLE = "rarray.txt"
HEADER = ["tap", "volts"]

# printed to a resolution well above the nine digits that wrdata keeps
DECIMALS = {"ratio_err_pct": 4, "dnl_max_pct": 4, "inl_max_mv": 5, "step_mv": 5, "current_ua": 4, "unit_ohm": 3}


def read_table(text):
    """Parse a ladder table: 'cell NAME', 'current A', then a wrdata table of one 'tap volts' row a tap.

    Returns the cell's parameters, the current and the tap voltages in tap order.
    """
    cell = current = header = None
    taps = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if header is None and words[0] in ("cell", "current") and len(words) == 2:
            if (cell if words[0] == "cell" else current) is not None:
                raise TableError(f"line {number}: {words[0]} given twice")
            if words[0] == "cell":
                cell = words[1]
            else:
                current = finite(words[1], number, line)
        elif header is None and words[0] == "tap":
            if words != HEADER:
                raise TableError(f"line {number}: header {line.strip()!r} is not {' '.join(HEADER)!r}")
            header = words
        elif header is not None and len(words) == 2:
            index, volts = (finite(word, number, line) for word in words)
            if index != int(index) or index < 0:
                raise TableError(f"line {number}: tap {words[0]} is not a tap number")
            if int(index) in taps:
                raise TableError(f"line {number}: tap t{int(index)} given twice")
            taps[int(index)] = volts
        else:
            raise TableError(f"line {number}: cannot read {line!r}")
    if cell is None or current is None or header is None:
        raise TableError("table lacks its cell, current or tap header line")

    try:
        params = lookup(cell)
    except KeyError as error:
        raise TableError(f"unknown cell {cell}") from error
    if not isinstance(params, ResistorArray) or params.connection != "series":
        raise TableError(f"cell {cell} is not a series resistor array")
    if current <= 0:
        raise TableError(f"ladder current {current:g} A is not positive")

    expected = range(params.units + 1)
    missing = [f"t{index}" for index in expected if index not in taps]
    if missing:
        raise TableError(f"taps {', '.join(missing)} missing from the table")
    extra = sorted(set(taps) - set(expected))
    if extra:
        raise TableError(f"taps {', '.join(f't{index}' for index in extra)} lie past the {params.units} units "
                         f"of {cell}")
    volts = np.array([taps[index] for index in expected])
    falling = np.flatnonzero(np.diff(volts) <= 0)
    if falling.size:
        index = falling[0] + 1
        raise TableError(f"t{index} at {volts[index]:g} V does not rise above t{index - 1} at "
                         f"{volts[index - 1]:g} V")
    return params, current, volts


def largest(values):
    """The signed value of the entry of largest magnitude, the first one on a tie."""
    return float(values[np.argmax(np.abs(values))])


def figures(params, current, volts):
    steps = np.diff(volts)
    mean_step = (volts[-1] - volts[0]) / params.units
    middle = params.units // 2
    line = volts[0] + mean_step * np.arange(params.units + 1)
    return {
        "ratio_err_pct": 100 * (steps[middle] / steps[middle - 1] - 1),
        "dnl_max_pct": 100 * largest(steps / mean_step - 1),
        "inl_max_mv": 1e3 * largest(volts - line),
        "step_mv": 1e3 * mean_step,
        "current_ua": 1e6 * current,
        "unit_ohm": mean_step / current,
    }


def folder_figures(folder):
    path = Path(folder) / TABLE
    if not path.is_file():
        raise TableError(f"{TABLE} missing from {folder}")
    try:
        params, current, volts = read_table(path.read_text())
    except TableError as error:
        raise TableError(f"{TABLE}: {error}") from error
    return params.name, figures(params, current, volts)


def main(folder):
    cell, values = folder_figures(folder)

    # a rounded zero is printed without its sign
    print(f"* {cell}", *(f"{name} = {round(value, DECIMALS[name]) + 0.0:.10g}" for name, value in values.items()),
          sep="\n")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except TableError as error:
        raise SystemExit(f"rarray: {error}")
