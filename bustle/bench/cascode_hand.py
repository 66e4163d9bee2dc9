import shutil
import sys
from pathlib import Path

from bustle.bench.cascode import TableError, folder_figures
from bustle.bench.handcheck import (QUANTITIES, TEMP, VDD, HandCheckError, instances, kit, outside, probe, read_op,
                                    run_deck, table)
from bustle.params import CASCODE_N, CASCODE_P

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "cascode.sp"
NETLISTS = ROOT / "build" / "netlist"
CELLS = {"xn": CASCODE_N, "xp": CASCODE_P}
OUTPUTS = ["op.txt"] + [f"{kind}_{polarity}.txt" for kind in ("cascode", "stack", "lower", "window")
                      for polarity in "np"]


def roles(params, devices):
    """Instance names of the lower and the upper device of a stack, from the nets they join; dummies are left out."""
    parts = {"lower": [], "upper": []}
    for name, nets, model in devices:
        drain, gate, source, _ = nets
        if (drain, gate, source) == ("mid", "gate", params.rail):
            parts["lower"].append(name)
        elif (drain, gate, source) == ("out", "cascode_gate", "mid"):
            parts["upper"].append(name)
        elif gate != params.rail:
            raise HandCheckError(f"{params.name}: {name} on {' '.join(nets)} is neither device nor a dummy")
    empty = [part for part, names in parts.items() if not names]
    if empty:
        raise HandCheckError(f"{params.name}: no devices found for {', '.join(empty)}")
    return parts


def probes(parts):
    lines = [".save all"]
    for instance, params in CELLS.items():
        for names in parts[instance].values():
            lines += [f".save {probe(instance, params.polarity, name, quantity)}"
                      for name in names for quantity in QUANTITIES]
    return "\n".join(lines) + "\n"


def with_probes(deck):
    """The bench deck with the probes included and the operating point printed right after its op."""
    lines = deck.split("\n")
    if lines.count(".control") != 1 or lines.count("op") != 1:
        raise HandCheckError(f"{DECK.name} needs exactly one .control block and one op line")
    lines.insert(lines.index(".control"), ".include probes.sp")
    lines.insert(lines.index("op") + 1, "print all > op.txt")
    return "\n".join(lines)


def simulate(folder):
    """Run the bench deck on the schematic netlists at tt in folder; returns the parts of each stack."""
    if shutil.which("ngspice") is None:
        raise HandCheckError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # a failed run must not leave the tables of an earlier one behind
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)

    deck = DECK.read_text()
    lines = [f".lib {kit() / 'models' / 'cornerMOSlv.lib'} mos_tt", f".temp {TEMP}", f".param vdd={VDD}"]
    parts = {}
    for instance, params in CELLS.items():
        netlist = NETLISTS / f"{params.name}.spice"
        if not netlist.is_file():
            raise HandCheckError(f"netlist {netlist} is missing; build it with make netlists")
        if f"\n{instance} " not in deck or f" {params.name}\n" not in deck:
            raise HandCheckError(f"{DECK.name} has no stack {instance} of {params.name}")
        parts[instance] = roles(params, instances(netlist.read_text(), params.name))
        lines.append(f".include {netlist}")
    (folder / "probes.sp").write_text(probes(parts))
    run_deck(folder, with_probes(deck), lines)
    return parts


def sums(values, instance, polarity, names):
    """Every probed quantity summed over the named devices, as magnitudes."""
    result = {}
    for quantity in QUANTITIES:
        keys = [probe(instance, polarity, name, quantity) for name in names]
        absent = [key for key in keys if key not in values]
        if absent:
            raise HandCheckError(f"op.txt lacks {absent[0]}")
        result[quantity] = sum(abs(values[key]) for key in keys)
    return result


def voltage(values, node):
    if node not in values:
        raise HandCheckError(f"op.txt lacks the voltage of {node}")
    return values[node]


def hand(folder, parts):
    """gm ro figures of each stack from the op in folder, against the bench's own figures from its tables."""
    folder = Path(folder)
    if not (folder / "op.txt").is_file():
        raise HandCheckError(f"no op.txt in {folder}")
    values = read_op((folder / "op.txt").read_text())
    try:
        simulated = folder_figures(folder)
    except TableError as error:
        raise HandCheckError(f"bench tables: {error}") from error

    results = {}
    for instance, params in CELLS.items():
        polarity = params.polarity
        upper = sums(values, instance, polarity, parts[instance]["upper"])
        lower = sums(values, instance, polarity, parts[instance]["lower"])
        ro_upper, ro_lower = 1 / upper["gds"], 1 / lower["gds"]
        boost = (upper["gm"] + upper["gmb"]) * ro_upper
        gain = 1 + ro_upper / ro_lower + boost
        mid, out, rail = (voltage(values, node) for node in (f"mid_{polarity}", f"out_{polarity}", params.rail))
        bench = simulated[params.name]
        vdss_upper = upper["vdss"] / len(parts[instance]["upper"])
        vdss_lower = lower["vdss"] / len(parts[instance]["lower"])
        results[params.name] = {
            "terms": {
                "gm_up (uS)": 1e6 * upper["gm"],
                "gmb_up (uS)": 1e6 * upper["gmb"],
                "gds_up (uS)": 1e6 * upper["gds"],
                "ro_up (kohm)": 1e-3 * ro_upper,
                "gm_low (uS)": 1e6 * lower["gm"],
                "gds_low (uS)": 1e6 * lower["gds"],
                "ro_low (kohm)": 1e-3 * ro_lower,
                "ids_up (uA)": 1e6 * upper["ids"],
                "ids_low (uA)": 1e6 * lower["ids"],
                "vds_up (V)": abs(out - mid),
                "vdss_up (V)": vdss_upper,
                "vds_low (V)": abs(mid - rail),
                "vdss_low (V)": vdss_lower,
                "ro_up/ro_low": ro_upper / ro_lower,
                "(gm_up + gmb_up) ro_up": boost,
                "gm_up ro_up": upper["gm"] * ro_upper,
            },
            # judged in the band of the mirror's rout check
            "compared": {
                "rout_gain": ("rout", gain, bench["rout_gain"]),
                f"rout_{polarity}_kohm": ("rout", 1e-3 * gain * ro_lower, bench[f"rout_{polarity}_kohm"]),
                f"ro_lower_{polarity}_kohm": ("rout", 1e-3 * ro_lower, bench[f"ro_lower_{polarity}_kohm"]),
                # a ratio band, not vdss_low + vdss_up up to 0.25 V above it, because the 1 % edge can lie
                # below that sum (7 mV below for the nmos stack in this script's run at tt on the schematics)
                f"headroom_{polarity}_v": ("headroom", vdss_lower + vdss_upper, bench[f"headroom_{polarity}_v"]),
            },
        }
    return results


def main(folder):
    results = hand(folder, simulate(folder))
    print(f"tt, {TEMP} C, {VDD} V, out at VDD/2; schematic netlists\n{table(results)}")
    if outside(results):
        raise HandCheckError("; ".join(outside(results)))


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "cascode_hand")
    except HandCheckError as error:
        raise SystemExit(f"cascode_hand: {error}")
