import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

from bustle.bench.mirror import TableError, compliance, read_sweep
from bustle.params import TRIM_MIRROR_N, TRIM_MIRROR_P

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "mirror_op.sp"
NETLISTS = ROOT / "build" / "netlist"
CELLS = {"xn": TRIM_MIRROR_N, "xp": TRIM_MIRROR_P}
VDD = 1.2
TEMP = 27
QUANTITIES = ["gm", "gmb", "gds", "ids", "vdss"]

# hand over simulated, for every compared figure
BANDS = {"rout": (0.8, 1.25), "headroom": (0.67, 1.5), "resistance": (0.99, 1.01), "capacitance": (0.98, 1.02)}


class HandCheckError(RuntimeError):
    pass


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def instances(text, cell):
    """(name, nets, model) of every instance in the subcircuit of a cell."""
    lines, inside, found = [], False, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            if inside:
                found = True
                lines.append(words)
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0] == "+" and lines:
            lines[-1] += words[1:]
        elif inside:
            lines.append(words)
    if not found:
        raise HandCheckError(f"netlist has no subcircuit {cell}")
    devices = []
    for words in lines[1:]:
        plain = [word for word in words if "=" not in word]
        devices.append((plain[0].lower(), tuple(plain[1:-1]), plain[-1]))
    return devices


def roles(params, devices):
    """Instance names of each part of the hand formula, from the nets they join."""
    legs = ["fixed"] + [f"leg{bit}" for bit in range(params.bits)]
    parts = {"cascode": [], "amplifier": [], "load": [], **{f"unit_{leg}": [] for leg in legs},
             **{f"switch_{leg}": [] for leg in legs}}
    for name, nets, model in devices:
        if model == "rhigh":
            if set(nets[:2]) == {"go", params.far_rail}:
                parts["load"].append(name)
            continue
        drain, gate, source, _ = nets
        if gate == "go" and {drain, source} == {"out", "a"}:
            parts["cascode"].append(name)
        elif gate == "a" and drain == "go":
            parts["amplifier"].append(name)
        elif gate == "gate" and drain in legs:
            parts[f"unit_{drain}"].append(name)
        elif "a" in (drain, source) and ({drain, source} - {"a"}) & set(legs):
            leg = ({drain, source} - {"a"}).pop()
            parts[f"switch_{leg}"].append(name)
    empty = [part for part, names in parts.items() if not names]
    if empty:
        raise HandCheckError(f"{params.name}: no devices found for {', '.join(empty)}")
    if len(parts["load"]) != 1:
        raise HandCheckError(f"{params.name}: {len(parts['load'])} loads between go and {params.far_rail}")
    return parts


def probe(instance, polarity, name, quantity):
    return f"@n.{instance}.{name}.nsg13_lv_{polarity}mos[{quantity}]"


def probes(parts):
    lines = [".save all"]
    for instance, params in CELLS.items():
        for part, names in parts[instance].items():
            if part == "load":
                continue
            for name in names:
                lines += [f".save {probe(instance, params.polarity, name, quantity)}" for quantity in QUANTITIES]
    return "\n".join(lines) + "\n"


def read_op(text):
    """Values of 'name = number' lines that print writes."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[1] != "=":
            raise HandCheckError(f"op.txt line {number}: cannot read {line!r}")
        try:
            value = float(words[2])
        except ValueError as error:
            raise HandCheckError(f"op.txt line {number}: cannot read {line!r}") from error
        if not math.isfinite(value):
            raise HandCheckError(f"op.txt line {number}: {line!r} is not finite")
        values[words[0].lower()] = value
    return values


def simulate(folder):
    """Run the op deck on the schematic netlists in folder; returns the parts of each cell."""
    if shutil.which("ngspice") is None:
        raise HandCheckError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # a failed run must not leave the figures of an earlier one behind
    for name in ["op.txt", "sweep_n.txt", "sweep_p.txt"]:
        (folder / name).unlink(missing_ok=True)
    models = kit() / "models"
    header = [f".lib {models / 'cornerMOSlv.lib'} mos_tt", f".lib {models / 'cornerRES.lib'} res_typ",
              f".temp {TEMP}", f".param vdd={VDD}"]
    parts = {}
    deck = DECK.read_text()
    for instance, params in CELLS.items():
        netlist = NETLISTS / f"{params.name}.spice"
        if not netlist.is_file():
            raise HandCheckError(f"netlist {netlist} is missing; build it with python -m bustle.schematic")
        if f" {params.name}\n" not in deck:
            raise HandCheckError(f"{DECK.name} does not instantiate {params.name}")
        parts[instance] = roles(params, instances(netlist.read_text(), params.name))
        header.append(f".include {netlist}")
    (folder / "probes.sp").write_text(probes(parts))
    run_deck(folder, deck, header)
    return parts


def run_deck(folder, deck, header):
    """Run a bench deck in folder with header lines after its title; any ngspice error fails the run."""
    shutil.copy(kit() / ".spiceinit", folder / ".spiceinit")
    title, body = deck.split("\n", 1)
    (folder / "run.sp").write_text("\n".join([title, *header, body]))

    environment = {**os.environ, "PDK_ROOT": str(kit().parents[2]), "PDK": "ihp-sg13g2"}
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower()]
    if result.returncode != 0 or errors:
        raise HandCheckError(f"ngspice failed in {folder} (exit {result.returncode}): {' '.join(errors[:3])}")


def run_cell_deck(folder, deck_path, cell, table, header):
    """Run a bench deck on one cell's schematic netlist in folder, after the header's model lines.

    A failed run must not leave the table of an earlier one behind, so the table is removed first.
    """
    if shutil.which("ngspice") is None:
        raise HandCheckError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / table).unlink(missing_ok=True)
    netlist = NETLISTS / f"{cell}.spice"
    if not netlist.is_file():
        raise HandCheckError(f"netlist {netlist} is missing; build it with make netlists")
    deck = Path(deck_path).read_text()
    if f" {cell}\n" not in deck:
        raise HandCheckError(f"{Path(deck_path).name} does not instantiate {cell}")
    run_deck(folder, deck, [*header, f".include {netlist}"])


def hand(folder, parts):
    """Hand figures and their simulated partners for every cell, from the op and the sweeps in folder."""
    folder = Path(folder)
    if not (folder / "op.txt").is_file():
        raise HandCheckError(f"no op.txt in {folder}")
    values = read_op((folder / "op.txt").read_text())
    results = {}
    for instance, params in CELLS.items():
        polarity = params.polarity

        def total(part, quantity):
            keys = [probe(instance, polarity, name, quantity) for name in parts[instance][part]]
            missing = [key for key in keys if key not in values]
            if missing:
                raise HandCheckError(f"op.txt lacks {missing[0]} and {len(missing) - 1} more")
            return sum(abs(values[key]) for key in keys)

        def mean(part, quantity):
            return total(part, quantity) / len(parts[instance][part])

        def node(net):
            key = net if net in ("vdd", "vss") else f"{instance}.{net}"
            if key not in values:
                raise HandCheckError(f"op.txt lacks the voltage of {key}")
            return values[key]

        # output cascodes
        gm_c, gmb_c, gds_c = (total("cascode", quantity) for quantity in ("gm", "gmb", "gds"))

        # units in series with their switches, legs in parallel
        legs = [part[len("unit_"):] for part in parts[instance] if part.startswith("unit_")]
        conductance = sum(1 / (1 / total(f"unit_{leg}", "gds") + 1 / total(f"switch_{leg}", "gds"))
                          for leg in legs)
        resistance_a = 1 / conductance

        # output amplifier on its rhigh load
        gm_amp, gds_amp, ids_amp = (total("amplifier", quantity) for quantity in ("gm", "gds", "ids"))
        load = abs(node("go") - node(params.far_rail)) / ids_amp
        gain = gm_amp / (1 / load + gds_amp)

        rout_hand = (1 + gain) * (gm_c + gmb_c) / gds_c * resistance_a
        column = "sink" if polarity == "n" else "source"
        sweep = folder / f"sweep_{polarity}.txt"
        if not sweep.is_file():
            raise HandCheckError(f"no {sweep.name} in {folder}")
        try:
            window = compliance(*read_sweep(sweep.read_text(), column), VDD, polarity)
        except TableError as error:
            raise HandCheckError(f"{sweep.name}: {error}") from error

        # headroom of the stack at the window edge, measured from the cell's own rail
        vdss_c, vdss_unit = mean("cascode", "vdss"), mean(f"unit_{legs[0]}", "vdss")
        if polarity == "n":
            headroom_a, headroom_edge = node("a"), window["window_low"]
        else:
            headroom_a, headroom_edge = VDD - node("a"), VDD - window["window_high"]
        results[params.name] = {
            "terms": {
                "gm_c (mS)": 1e3 * gm_c,
                "gmb_c (mS)": 1e3 * gmb_c,
                "gds_c (mS)": 1e3 * gds_c,
                "R_a (ohm)": resistance_a,
                "gm_amp (uS)": 1e6 * gm_amp,
                "R_load (kohm)": 1e-3 * load,
                "1/gds_amp (kohm)": 1e-3 / gds_amp,
                "A": gain,
                "V(a) headroom (V)": headroom_a,
                "vdss_c (V)": vdss_c,
                "vdss_unit (V)": vdss_unit,
            },
            "compared": {
                f"rout_{polarity}_kohm": ("rout", 1e-3 * rout_hand, window["rout"]),
                "edge headroom, V(a) + vdss_c (V)": ("headroom", headroom_a + vdss_c, headroom_edge),
                "edge headroom, vdss_unit + vdss_c (V)": ("headroom", vdss_unit + vdss_c, headroom_edge),
            },
        }
    return results


def ratio(hand_value, simulated):
    return math.inf if simulated == 0 else float(hand_value / simulated)


def outside(results):
    """Compared figures whose ratio lies outside its band."""
    misses = []
    for cell, figures in results.items():
        for name, (kind, hand_value, simulated) in figures["compared"].items():
            low, high = BANDS[kind]
            value = ratio(hand_value, simulated)
            if not low <= value <= high:
                misses.append(f"{cell} {name}: hand/simulated {value:.3f} outside {low} to {high}")
    return misses


def table(results):
    rows = [("figure", "hand", "simulated", "ratio")]
    for cell, figures in results.items():
        rows.append((cell, "", "", ""))
        rows += [(name, f"{value:.4g}", "", "") for name, value in figures["terms"].items()]
        rows += [(name, f"{hand_value:.4g}", f"{simulated:.4g}", f"{ratio(hand_value, simulated):.3f}")
                 for name, (_, hand_value, simulated) in figures["compared"].items()]
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule])


def main(folder):
    parts = simulate(folder)
    results = hand(folder, parts)
    print(f"tt, {TEMP} C, {VDD} V, code 7, out at VDD/2; schematic netlists")
    print(table(results))
    misses = outside(results)
    if misses:
        raise HandCheckError("; ".join(misses))


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "handcheck")
    except HandCheckError as error:
        raise SystemExit(f"handcheck: {error}")
