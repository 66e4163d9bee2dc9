import math
import os
import sys
from pathlib import Path

from bustle.bench.tables import TableError, finite
from bustle.params import CapacitorArray, lookup

TABLE = "carray.txt"
DRIVES = {"a": "top_a", "b": "top_b"}
QUANTITIES = ("volts", "idle", "bottom", "other")
KEYS = ("cell", "frequency_hz", *(f"{drive}_{quantity}" for drive in DRIVES for quantity in QUANTITIES))

# the larger coupling reading may exceed the smaller by this fraction
COUPLING_AGREEMENT = 0.01

# a coupling below 1 zF counts as none, as in the schematic, where both readings are exactly zero
COUPLING_FLOOR_FF = 1e-6

# the undriven top must sit at ac ground
IDLE_FRACTION = 1e-9


def read_table(text):
    """Parse the deck's table: 'cell = NAME', then 'name = number' lines, each key once."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[1] != "=" or words[0] not in KEYS:
            raise TableError(f"line {number}: cannot read {line!r}")
        key = words[0]
        if key in values:
            raise TableError(f"line {number}: {key} given twice")
        values[key] = words[2] if key == "cell" else finite(words[2], number, line)

    for drive, port in DRIVES.items():
        if not any(f"{drive}_{quantity}" in values for quantity in QUANTITIES):
            raise TableError(f"table has no run with {port} driven")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise TableError(f"table lacks its {', '.join(missing)} line")
    return values


def array(name):
    try:
        params = lookup(name)
    except KeyError as error:
        raise TableError(f"unknown cell {name!r}") from error
    if not isinstance(params, CapacitorArray):
        raise TableError(f"{name} is not a capacitor array")
    return params


def capacitance_ff(current, frequency, volts):
    return 1e15 * current / (2 * math.pi * frequency * volts)


def figures(text):
    table = read_table(text)
    params = array(table["cell"])
    frequency = table["frequency_hz"]
    if frequency <= 0:
        raise TableError(f"frequency {frequency:g} Hz is not positive")

    # each drive: its own top at a positive ac level, the other top at ac ground
    capacitances = {}
    for drive, port in DRIVES.items():
        volts, idle = table[f"{drive}_volts"], table[f"{drive}_idle"]
        if volts <= 0:
            raise TableError(f"{port} is not driven in its own run ({volts:g} V)")
        if abs(idle) > IDLE_FRACTION * volts:
            raise TableError(f"the other top moves by {idle:g} V while {port} is driven")
        capacitances[drive] = capacitance_ff(table[f"{drive}_bottom"], frequency, volts)
        capacitances[f"{drive}_other"] = capacitance_ff(table[f"{drive}_other"], frequency, volts)

    # a current of the wrong sense gives a capacitance that is not positive
    for drive, port in DRIVES.items():
        if capacitances[drive] <= 0:
            raise TableError(f"capacitance of {port} to bottom is {capacitances[drive]:g} fF, not positive")
        if capacitances[f"{drive}_other"] < -COUPLING_FLOOR_FF:
            raise TableError(f"coupling read with {port} driven is {capacitances[f'{drive}_other']:g} fF, "
                             f"negative")

    # the array is reciprocal, so the two readings differ only if a drive or a probe is wrong
    first, second = capacitances["a_other"], capacitances["b_other"]
    if abs(first - second) > COUPLING_AGREEMENT * min(abs(first), abs(second)) + COUPLING_FLOOR_FF:
        raise TableError(f"coupling between the tops reads {first:g} fF with top_a driven and {second:g} fF "
                         f"with top_b driven, more than {100 * COUPLING_AGREEMENT:g} % apart")

    unit_a = capacitances["a"] / params.units("a")
    unit_b = capacitances["b"] / params.units("b")
    return params.name, {
        "ratio_err_pct": 100 * (unit_a / unit_b - 1),
        "c_a_ff": capacitances["a"],
        "c_b_ff": capacitances["b"],
        "c_ab_ff": (first + second) / 2,
        "unit_ff": (unit_a + unit_b) / 2,
    }


def folder_figures(folder):
    path = Path(folder) / TABLE
    if not path.is_file():
        raise TableError(f"{TABLE} missing from {folder}")
    try:
        return figures(path.read_text())
    except TableError as error:
        raise TableError(f"{TABLE}: {error}") from error


def main(folder):
    cell, values = folder_figures(folder)
    print(f"* {cell}", *(f"{name} = {value:.6g}" for name, value in values.items()), sep="\n")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except TableError as error:
        raise SystemExit(f"carray: {error}")
