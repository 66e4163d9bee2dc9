import os
import sys
from pathlib import Path

from bustle.params import lookup


class TableError(ValueError):
    pass


def read_table(text):
    """Parse a mirror table: 'iref A', 'cell NAME' and one 'code N AMPS' line per code."""
    iref = cell = None
    currents = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "iref" and len(words) == 2:
                iref = float(words[1])
            elif words[0] == "cell" and len(words) == 2:
                cell = words[1]
            elif words[0] == "code" and len(words) == 3:
                code = int(words[1])
                if code in currents:
                    raise TableError(f"line {number}: code {code} given twice")
                currents[code] = float(words[2])
            else:
                raise TableError(f"line {number}: cannot read {line!r}")
        except ValueError as error:
            if isinstance(error, TableError):
                raise
            raise TableError(f"line {number}: cannot read {line!r}") from error
    if iref is None or cell is None:
        raise TableError("table lacks its iref or cell line")
    if iref <= 0:
        raise TableError(f"reference current {iref} is not positive")
    return iref, cell, currents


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


def main(folder):
    tables = sorted(Path(folder).glob("mirror_*.txt"))
    if not tables:
        raise SystemExit(f"no mirror tables in {folder}")
    for path in tables:
        iref, cell, currents = read_table(path.read_text())
        values = figures(iref, lookup(cell), currents)
        print(f"* {cell}")
        for name, value in values.items():
            print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except (TableError, KeyError) as error:
        raise SystemExit(f"mirror: {error}")
