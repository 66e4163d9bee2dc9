import math
import sys
from pathlib import Path

from bustle.bench.carray import TABLE, TableError, folder_figures
from bustle.bench.handcheck import TEMP, HandCheckError, kit, outside, run_cell_deck, table
from bustle.bench.models import assignments, read_lines, section
from bustle.params import CARRAY_PAIR

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "carray.sp"
CELL = CARRAY_PAIR
CORNERS = "cornerCAP.lib"
DEVICE = "cap_cmim"
MODEL = "cmim_core"

# the bench runs at typical, the mismatch samples at its mismatch twin; both must hold one model
SECTIONS = ("cap_typ", "cap_typ_mismatch")


def number(text, params, what):
    value = params.get(text.lower(), text)
    try:
        value = float(value)
    except ValueError as error:
        raise HandCheckError(f"cannot read {what} {text!r}") from error
    if not math.isfinite(value) or value <= 0:
        raise HandCheckError(f"{what} {text!r} is not a positive number")
    return value


def coefficients(models, name):
    """Area (F/um2) and perimeter (F/um) coefficients of the cmim unit in one section of the corner file.

    The kit's cap_cmim hands the model its sides divided by sf, so the coefficients are per sf and per sf squared;
    sf is read too and the coefficients are returned per um.
    """
    path = models / CORNERS
    lines = section(read_lines(path), name, path.name)
    params = {}
    includes = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".param":
            params.update(assignments(line[len(words[0]):]))
        elif words[0].lower() == ".include" and len(words) == 2:
            includes.append(models / words[1].strip("'\""))

    # the model card and the subcircuit around it
    cards, scales = [], []
    for include in includes:
        inside = False
        for line in read_lines(include):
            words = line.lower().split()
            if words[:2] == [".model", MODEL]:
                cards.append((include, line))
            elif words[:2] == [".subckt", DEVICE]:
                inside = True
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and words[0] == ".param" and "sf" in assignments(line):
                scales.append((include, assignments(line)["sf"]))
    if len(cards) != 1:
        raise HandCheckError(f"{len(cards)} models {MODEL} in section {name} of {CORNERS}, not one")
    if len(scales) != 1:
        raise HandCheckError(f"{len(scales)} sf parameters of {DEVICE} in section {name} of {CORNERS}, not one")
    include, card = cards[0]
    values = assignments(card)
    missing = [key for key in ("cj", "cjsw") if key not in values]
    if missing:
        raise HandCheckError(f"{include.name}: {MODEL} has no {' or '.join(missing)}")

    sf = number(scales[0][1], params, f"{include.name}: sf of {DEVICE}")
    per_um = 1e-6 / sf
    area = number(values["cj"], params, f"{include.name}: CJ of {MODEL}")
    perimeter = number(values["cjsw"], params, f"{include.name}: CJSW of {MODEL}")
    return area * per_um ** 2, perimeter * per_um


def unit_capacitance(area, perimeter, side):
    """Capacitance of a square unit of side um (F), as the kit's model sums its area and its edge."""
    return area * side ** 2 + perimeter * 4 * side


def simulate(folder):
    """Run the bench deck on the schematic netlist at tt in folder."""
    header = [f".lib {kit() / 'models' / CORNERS} {SECTIONS[0]}", f".temp {TEMP}"]
    run_cell_deck(folder, DECK, CELL.name, TABLE, header)


def hand(folder, models=None):
    """Each group's capacitance from the model's coefficients against the bench's own, from the table in folder."""
    models = Path(models) if models else kit() / "models"
    typical, *others = (coefficients(models, name) for name in SECTIONS)
    for name, other in zip(SECTIONS[1:], others):
        if other != typical:
            raise HandCheckError(f"{MODEL} in {name} differs from {SECTIONS[0]}: {other} against {typical}")
    area, perimeter = typical
    unit = unit_capacitance(area, perimeter, CELL.unit)

    try:
        cell, simulated = folder_figures(folder)
    except TableError as error:
        raise HandCheckError(f"bench table: {error}") from error
    if cell != CELL.name:
        raise HandCheckError(f"bench table is of {cell}, not {CELL.name}")

    counts = {group: CELL.units(group) for group in "ab"}
    return {cell: {
        "terms": {
            "CJ (fF/um2)": 1e15 * area,
            "CJSW (aF/um)": 1e18 * perimeter,
            "unit side (um)": CELL.unit,
            "unit (fF)": 1e15 * unit,
            "N_a": counts["a"],
            "N_b": counts["b"],
        },
        "compared": {f"c_{group}_ff": ("capacitance", 1e15 * unit * count, simulated[f"c_{group}_ff"])
                     for group, count in counts.items()},
    }}


def main(folder):
    simulate(folder)
    results = hand(folder)
    print(f"tt, {TEMP} C, {SECTIONS[0]}; schematic netlist\n{table(results)}")
    if outside(results):
        raise HandCheckError("; ".join(outside(results)))


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "carray_hand")
    except HandCheckError as error:
        raise SystemExit(f"carray_hand: {error}")
