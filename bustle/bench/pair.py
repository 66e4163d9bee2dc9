import os
import sys
from pathlib import Path

import numpy as np

from bustle.bench.tables import TableError, finite
from bustle.params import DiffPair, lookup

# a tail under this share of the diode's reference current is taken as unbiased
TAIL_FLOOR = 0.01


def read_table(text):
    """Parse a pair table: 'cell NAME', 'iref A', then a wrdata sweep of vid and both drain currents.

    The currents are in the cell's own direction, so the columns are sink_p, sink_n for an NMOS pair and
    source_p, source_n for a PMOS pair.
    """
    cell = iref = header = None
    rows, numbers = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if header is None and words[0] == "cell" and len(words) == 2:
            cell = words[1]
        elif header is None and words[0] == "iref" and len(words) == 2:
            iref = finite(words[1], number, line)
        elif header is None and words[0] == "v-sweep":
            header = words[1:]
        elif header is not None and len(words) == 3:
            rows.append([finite(word, number, line) for word in words])
            numbers.append(number)
        else:
            raise TableError(f"line {number}: cannot read {line!r}")
    if cell is None or iref is None or header is None:
        raise TableError("table lacks its cell, iref or sweep header line")
    params = lookup(cell)
    if not isinstance(params, DiffPair):
        raise TableError(f"cell {cell} is not a differential pair")
    direction = "sink" if params.polarity == "n" else "source"
    if header != [f"{direction}_p", f"{direction}_n"]:
        raise TableError(f"sweep header {' '.join(header)!r} is not '{direction}_p {direction}_n'")
    if iref <= 0:
        raise TableError(f"reference current {iref} is not positive")
    if len(rows) < 2:
        raise TableError(f"sweep has {len(rows)} points")

    vid, drain_p, drain_n = np.array(rows).T
    disorder = np.flatnonzero(np.diff(vid) <= 0)
    if disorder.size:
        index = disorder[0] + 1
        kind = "repeats" if vid[index] == vid[index - 1] else "comes after"
        raise TableError(f"line {numbers[index]}: vid {vid[index]:g} V {kind} {vid[index - 1]:g} V")
    return params, iref, vid, drain_p, drain_n


def balance(params, iref, vid, drain_p, drain_n):
    """Offset (V), one side's gm (S) and each side's current (A) where the drain currents are equal."""
    for side, current in [("drain_p", drain_p), ("drain_n", drain_n)]:
        wrong = np.flatnonzero(current < 0)
        if wrong.size:
            raise TableError(f"{side} current {current[wrong[0]]:g} A at vid {vid[wrong[0]]:g} V is not in "
                             f"the {params.polarity}mos pair's own direction")
    tail = drain_p + drain_n
    if tail.min() < TAIL_FLOOR * iref:
        low = int(np.argmin(tail))
        raise TableError(f"tail carries {tail[low]:g} A at vid {vid[low]:g} V, under {TAIL_FLOOR:.0%} of "
                         f"the reference {iref:g} A")

    # a difference of exactly zero counts as positive, so a crossing on a sweep point is found once
    difference = drain_p - drain_n
    above = difference >= 0
    changes = np.flatnonzero(above[1:] != above[:-1])
    if not changes.size:
        raise TableError(f"drain currents do not cross between vid {vid[0]:g} and {vid[-1]:g} V")
    if changes.size > 1:
        places = ", ".join(f"{vid[index]:g}" for index in changes)
        raise TableError(f"drain currents cross {changes.size} times, after vid {places} V")
    index = changes[0]
    slope = (difference[index + 1] - difference[index]) / (vid[index + 1] - vid[index])

    # the inp device gains current with vid in an NMOS pair and loses it in a PMOS pair
    rising = params.polarity == "n"
    if (slope > 0) != rising:
        raise TableError(f"drain_p - drain_n {'falls' if rising else 'rises'} with vid through the crossing, "
                         f"so inp and inn are swapped for a {params.polarity}mos pair")
    offset = vid[index] - difference[index] / slope
    current = 0.5 * (np.interp(offset, vid, drain_p) + np.interp(offset, vid, drain_n))
    return float(offset), float(abs(slope)), float(current)


def cell_figures(text):
    params, iref, vid, drain_p, drain_n = read_table(text)
    offset, gm, current = balance(params, iref, vid, drain_p, drain_n)
    suffix = "" if params.polarity == "n" else "_p"
    return params, {f"offset{suffix}_mv": 1e3 * offset, f"gm{suffix}_us": 1e6 * gm,
                    f"id{suffix}_ua": 1e6 * current}


def table_figures(path, polarity):
    if not path.is_file():
        raise TableError(f"no {path.name} in {path.parent}")
    try:
        params, values = cell_figures(path.read_text())
    except TableError as error:
        raise TableError(f"{path.name}: {error}") from error
    if params.polarity != polarity:
        raise TableError(f"{path.name} holds the {params.polarity}mos cell {params.name}")
    return params, values


def main(folder):
    # both tables are read before anything is printed, so a failed run prints no figure
    lines = []
    for polarity in ["n", "p"]:
        params, values = table_figures(Path(folder) / f"pair_{polarity}.txt", polarity)
        lines.append(f"* {params.name}")
        lines += [f"{name} = {value:.5g}" for name, value in values.items()]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except (TableError, KeyError) as error:
        raise SystemExit(f"pair: {error}")
