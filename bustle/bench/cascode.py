import os
import sys
from pathlib import Path

import numpy as np

from bustle.bench.mirror import compliance
from bustle.bench.tables import TableError, finite, headroom_slope, read_columns
from bustle.params import lookup

KEYS = ("cell", "vdd", "out", "mid")
POLARITIES = ("n", "p")
MIN_POINTS = 5

# a point this close to the centre counts as on it
CENTRE_TOLERANCE = 1e-9


def read_table(text):
    """Parse a cascode table: 'cell NAME', then 'vdd', 'out' and 'mid' in volts, each once."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in KEYS:
            raise TableError(f"line {number}: cannot read {line!r}")
        key = words[0]
        if key in values:
            raise TableError(f"line {number}: {key} given twice")
        values[key] = words[1] if key == "cell" else finite(words[1], number, line)
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise TableError(f"table lacks its {', '.join(missing)} line")
    if not 0 < values["out"] < values["vdd"] or not 0 < values["mid"] < values["vdd"]:
        raise TableError(f"out {values['out']} or mid {values['mid']} V lies outside the supply {values['vdd']} V")
    return values


def ascending_sweep(text, column, *more):
    """A wrdata sweep whose rows are in ascending order, as one dc run writes them.

    Returns the voltages and the current column, then each of more columns.
    """
    voltages, values = read_columns(text, [column, *more])

    # read_columns sorts, so the order is checked on the rows as written
    lines = [line for line in text.splitlines() if line.strip()]
    written = [float(line.split()[0]) for line in lines[1:]]
    if written != sorted(written):
        raise TableError("sweep is not in ascending order")
    return (voltages, *values)


def ordered_sweep(text, column, centre, *more):
    """A wrdata sweep as written by one dc run: ascending, long enough, and reaching both sides of its centre."""
    voltages, currents, *values = ascending_sweep(text, column, *more)
    if len(voltages) < MIN_POINTS:
        raise TableError(f"sweep has {len(voltages)} points, fewer than {MIN_POINTS}")
    if not voltages[0] < centre - CENTRE_TOLERANCE or not voltages[-1] > centre + CENTRE_TOLERANCE:
        raise TableError(f"sweep {voltages[0]:g} to {voltages[-1]:g} V does not straddle {centre:g} V")
    if np.any(currents <= 0):
        raise TableError(f"current at {voltages[np.argmin(currents)]:g} V is not in the cell's own direction")
    return (voltages, currents, *values)


def conductance(voltages, currents, polarity):
    """Slope of the current against the headroom from the cell's own rail (A/V), which must be positive."""
    slope = headroom_slope(voltages, currents, polarity)
    if slope <= 0:
        raise TableError(f"slope {slope:g} A/V is not positive")
    return slope


def window(text, column, vdd, polarity):
    """Edge of the output window toward the cell's own rail, and its headroom from that rail (V)."""
    voltages, currents = ascending_sweep(text, column)

    # the current falls to zero and below at the rail, so only the mid-supply point must be positive;
    # the far edge is set by the bench's ideal source and is left out
    edges = compliance(voltages, currents, vdd, polarity)
    if polarity == "n":
        return edges["window_low"], edges["window_low"]
    return edges["window_high"], vdd - edges["window_high"]


def cell_figures(table_text, stack_text, lower_text, window_text, polarity=None):
    table = read_table(table_text)
    params = lookup(table["cell"])
    if polarity not in (None, params.polarity):
        raise TableError(f"{table['cell']} is not {polarity}-type")
    polarity = params.polarity
    column = "sink" if polarity == "n" else "source"

    # stack swept on out, with mid beside its current; the lower device alone swept on its offset from the stack's mid
    try:
        voltages, currents, mids = ordered_sweep(stack_text, column, table["out"], "mid")
        stack_conductance = conductance(voltages, currents, polarity)
    except TableError as error:
        raise TableError(f"stack: {error}") from error

    # the lower device's own slope, from the stack's current against mid: the same device at the same bias, so
    # mismatch between instances cannot enter it
    try:
        if not mids.min() < table["mid"] < mids.max():
            raise TableError(f"mid {mids.min():g} to {mids.max():g} V does not straddle the bias point's "
                             f"{table['mid']:g} V")
        lower_conductance = conductance(mids, currents, polarity)
    except TableError as error:
        raise TableError(f"lower device in the stack: {error}") from error

    # the second instance, its drain forced to the stack's mid; under mismatch its current differs from the
    # stack's, so it is printed as a cross-check and judged by no row
    try:
        alone = ordered_sweep(lower_text, column, 0.0)
        alone_conductance = conductance(*alone, polarity)
    except TableError as error:
        raise TableError(f"lower device alone: {error}") from error
    try:
        edge, headroom = window(window_text, column, table["vdd"], polarity)
    except TableError as error:
        raise TableError(f"window: {error}") from error

    return table["cell"], {
        "rout_gain": lower_conductance / stack_conductance,
        f"rout_{polarity}_kohm": 1e-3 / stack_conductance,
        f"ro_lower_{polarity}_kohm": 1e-3 / lower_conductance,
        f"current_{polarity}_ua": 1e6 * float(np.interp(table["out"], voltages, currents)),
        f"ro_alone_{polarity}_kohm": 1e-3 / alone_conductance,
        f"current_alone_{polarity}_ua": 1e6 * float(np.interp(0.0, *alone)),
        f"mid_{polarity}_v": table["mid"],
        f"window_{polarity}_v": float(edge),
        f"headroom_{polarity}_v": float(headroom),
    }


def folder_figures(folder):
    """Figures of both stacks from the tables in folder, NMOS first."""
    folder = Path(folder)
    results = {}
    for polarity in POLARITIES:
        names = [f"{kind}_{polarity}.txt" for kind in ("cascode", "stack", "lower", "window")]
        missing = [name for name in names if not (folder / name).is_file()]
        if missing:
            raise TableError(f"{', '.join(missing)} missing from {folder}")
        try:
            cell, values = cell_figures(*((folder / name).read_text() for name in names), polarity)
        except TableError as error:
            raise TableError(f"{' or '.join(names)}: {error}") from error
        results[cell] = values
    return results


def main(folder):
    for cell, values in folder_figures(folder).items():
        print(f"* {cell}", *(f"{name} = {value:.5g}" for name, value in values.items()), sep="\n")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except (TableError, KeyError) as error:
        raise SystemExit(f"cascode: {error}")
