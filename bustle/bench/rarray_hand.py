import re
import sys
from pathlib import Path

from bustle.bench.handcheck import TEMP, VDD, HandCheckError, kit, outside, run_cell_deck, table
from bustle.bench.models import assignments, read_lines, section, subcircuit
from bustle.bench.rarray import TABLE, TableError, folder_figures
from bustle.params import RARRAY_LADDER

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "rarray.sp"
CORNER_LIBRARY = "cornerRES.lib"
SECTION = "res_typ"

# voltage across the ladder, from the deck's two sources
SPAN = 0.8

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"


def kit_parameters(models=None):
    """rsh (Ohm/sq), the width offset (um) and rzspec (Ohm um) of rppd at res_typ, read from the kit's model files."""
    models = Path(models) if models else kit() / "models"
    typical = section(read_lines(models / CORNER_LIBRARY), SECTION, CORNER_LIBRARY)
    values, includes = {}, []
    for line in typical:
        words = line.split()
        if words[0].lower() == ".param":
            values.update(assignments(line[len(words[0]):]))
        elif words[0].lower() == ".include" and len(words) == 2:
            includes.append(words[1].strip("'\""))
    sheet = values.get("rsh_rppd", "")
    if not re.fullmatch(NUMBER, sheet, re.I):
        raise HandCheckError(f"no rsh_rppd in {CORNER_LIBRARY} {SECTION}")
    if len(includes) != 1:
        raise HandCheckError(f"{CORNER_LIBRARY} {SECTION} includes {len(includes)} model files, not one")

    model_path = models / includes[0]
    parameters = {}
    for line in subcircuit(read_lines(model_path), "rppd", model_path.name):
        if line.split()[0].lower() == ".param":
            parameters.update(assignments(line))

    # the subcircuit's own forms: weff = w + offset, rz = rzspec/w less a term that is zero unless postsim
    offset = re.fullmatch(rf"w\+({NUMBER})", parameters.get("weff", ""), re.I)
    rzspec = re.fullmatch(NUMBER, parameters.get("rzspec", ""), re.I)
    rz = parameters.get("rz", "")
    postsim = parameters.get("postsim", "")
    if not offset:
        raise HandCheckError(f"{model_path.name}: rppd weff {parameters.get('weff')!r} is not w + a number")
    if not rzspec:
        raise HandCheckError(f"{model_path.name}: rppd rzspec {parameters.get('rzspec')!r} is not a number")
    if not re.fullmatch(r"rzspec/w(-\(postsim>0\)\*\w+/w)?", rz, re.I) or postsim not in ("", "0"):
        raise HandCheckError(f"{model_path.name}: rppd rz {rz!r} with postsim {postsim!r} is not rzspec/w")
    return {"rsh": float(sheet), "width_offset": 1e6 * float(offset.group(1)),
            "rzspec": 1e6 * float(rzspec.group())}


def unit_resistance(parameters, w, l):
    """Sheet over the effective width, and one head resistance at each end (Ohm)."""
    return parameters["rsh"] * l / (w + parameters["width_offset"]) + 2 * parameters["rzspec"] / w


def simulate(folder):
    header = [f".lib {kit() / 'models' / CORNER_LIBRARY} {SECTION}", f".temp {TEMP}", f".param vdd={VDD}"]
    run_cell_deck(folder, DECK, RARRAY_LADDER.name, TABLE, header)


def hand(folder, models=None):
    parameters = kit_parameters(models)
    try:
        cell, simulated = folder_figures(folder)
    except TableError as error:
        raise HandCheckError(f"bench table: {error}") from error
    if cell != RARRAY_LADDER.name:
        raise HandCheckError(f"bench table is of {cell}, not {RARRAY_LADDER.name}")

    params = RARRAY_LADDER
    unit = unit_resistance(parameters, params.w, params.l)
    sheet = parameters["rsh"] * params.l / (params.w + parameters["width_offset"])
    return {cell: {
        "terms": {
            "rsh_rppd (Ohm/sq)": parameters["rsh"],
            "weff (um)": params.w + parameters["width_offset"],
            "squares": params.l / (params.w + parameters["width_offset"]),
            "body (Ohm)": sheet,
            "rz each end (Ohm)": parameters["rzspec"] / params.w,
        },
        "compared": {
            "unit_ohm": ("resistance", unit, simulated["unit_ohm"]),
            "current_ua": ("resistance", 1e6 * SPAN / (params.units * unit), simulated["current_ua"]),
        },
    }}


def main(folder):
    simulate(folder)
    results = hand(folder)
    print(f"tt, {TEMP} C, {SECTION}, ladder from 0.2 to 1.0 V; schematic netlist\n{table(results)}")
    if outside(results):
        raise HandCheckError("; ".join(outside(results)))


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "rarray_hand")
    except HandCheckError as error:
        raise SystemExit(f"rarray_hand: {error}")
