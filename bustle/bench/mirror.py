import math
import os
import sys
from pathlib import Path

import numpy as np

from bustle.bench.tables import TableError, finite, headroom_slope, read_sweep
from bustle.params import lookup

BAND = 0.01
SPAN = 0.05
SPAN_POINTS = 5


def read_table(text):
    """Parse a mirror table: 'iref A', 'vdd V', 'cell NAME' and one 'code N AMPS' line per code."""
    iref = vdd = cell = None
    currents = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "iref" and len(words) == 2:
            iref = finite(words[1], number, line)
        elif words[0] == "vdd" and len(words) == 2:
            vdd = finite(words[1], number, line)
        elif words[0] == "cell" and len(words) == 2:
            cell = words[1]
        elif words[0] == "code" and len(words) == 3:
            try:
                code = int(words[1])
            except ValueError as error:
                raise TableError(f"line {number}: cannot read {line!r}") from error
            if code in currents:
                raise TableError(f"line {number}: code {code} given twice")
            currents[code] = finite(words[2], number, line)
        else:
            raise TableError(f"line {number}: cannot read {line!r}")
    if iref is None or vdd is None or cell is None:
        raise TableError("table lacks its iref, vdd or cell line")
    if iref <= 0:
        raise TableError(f"reference current {iref} is not positive")
    if vdd <= 0:
        raise TableError(f"supply {vdd} is not positive")
    return iref, vdd, cell, currents


def figures(iref, params, currents):
    """Steps in LSB, where one LSB is the unit current that the width ratio gives, and full-scale error."""
    codes = list(range(1 << params.bits))
    missing = [code for code in codes if code not in currents]
    if missing:
        raise TableError(f"codes {missing} missing from the table")
    extra = sorted(set(currents) - set(codes))
    if extra:
        raise TableError(f"codes {extra} are out of range for {params.bits} bits")
    lsb = iref * params.ratio
    steps = [(currents[code + 1] - currents[code]) / lsb for code in codes[:-1]]
    ideal = lsb * (params.fixed_units + codes[-1])
    return {
        "step_min_lsb": min(steps),
        "step_max_lsb": max(steps),
        "fullscale_err_pct": 100 * (currents[codes[-1]] / ideal - 1),
    }


def edge(voltages, deviation, middle, side):
    """Where the deviation first crosses the band, walking away from mid-supply on one side."""
    if side < 0:
        order = np.flatnonzero(voltages < middle)[::-1]
    else:
        order = np.flatnonzero(voltages > middle)
    inner_volts, inner_deviation = middle, 0.0
    for index in order:
        if deviation[index] > BAND:
            fraction = (BAND - inner_deviation) / (deviation[index] - inner_deviation)
            return inner_volts + fraction * (voltages[index] - inner_volts)
        inner_volts, inner_deviation = voltages[index], deviation[index]
    return inner_volts


def compliance(voltages, currents, vdd, polarity):
    """Window of out within 1 % of the mid-supply current, and Rout around mid-supply (kohm)."""
    middle = vdd / 2
    span = np.abs(voltages - middle) <= SPAN + 1e-9
    if voltages[0] >= middle - SPAN or voltages[-1] <= middle + SPAN:
        raise TableError(f"sweep {voltages[0]:g} to {voltages[-1]:g} V does not reach past "
                         f"{middle:g} +- {SPAN:g} V")
    if span.sum() < SPAN_POINTS:
        raise TableError(f"sweep has {span.sum()} points within {middle:g} +- {SPAN:g} V, "
                         f"fewer than {SPAN_POINTS}")
    current_middle = float(np.interp(middle, voltages, currents))
    if current_middle <= 0:
        raise TableError(f"current at {middle:g} V is {current_middle:g} A, not in the cell's own direction")
    deviation = np.abs(currents / current_middle - 1)
    low = edge(voltages, deviation, middle, -1)
    high = edge(voltages, deviation, middle, +1)

    slope = headroom_slope(voltages[span], currents[span], polarity)
    rout = math.inf if slope == 0 else 1e-3 / slope
    return {"middle_current": current_middle, "window_low": low, "window_high": high, "rout": rout}


def cell_figures(table_text, sweep_text):
    iref, vdd, cell, currents = read_table(table_text)
    params = lookup(cell)
    values = figures(iref, params, currents)
    code = (1 << params.bits) - 1
    column = "sink" if params.polarity == "n" else "source"
    voltages, sweep = read_sweep(sweep_text, column)
    window = compliance(voltages, sweep, vdd, params.polarity)
    polarity = params.polarity
    values[f"fullscale_{polarity}_ma"] = 1e3 * currents[code]

    # once a sample under its own name too, for the rows that take a statistic of one value a sample
    values[f"fullscale_err_{polarity}_pct"] = values["fullscale_err_pct"]
    values[f"window_low_{polarity}_v"] = window["window_low"]
    values[f"window_high_{polarity}_v"] = window["window_high"]
    values[f"rout_{polarity}_kohm"] = window["rout"]
    return cell, values


def main(folder):
    tables = sorted(Path(folder).glob("mirror_*.txt"))
    if not tables:
        raise SystemExit(f"no mirror tables in {folder}")
    for path in tables:
        sweep = path.with_name(path.name.replace("mirror_", "sweep_", 1))
        if not sweep.is_file():
            raise TableError(f"{path.name} has no sweep {sweep.name}")
        try:
            cell, values = cell_figures(path.read_text(), sweep.read_text())
        except TableError as error:
            raise TableError(f"{path.name} or {sweep.name}: {error}") from error
        print(f"* {cell}")
        for name, value in values.items():
            # a flat sweep prints rout as inf, which signoff reads as no figure at all
            print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except (TableError, KeyError) as error:
        raise SystemExit(f"mirror: {error}")
