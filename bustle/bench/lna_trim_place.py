"""The LNA's trim mirror in place: its reference mirror, RC gate filter and the PMOS source diode it sinks from.

Run as ``python -m bustle.bench.lna_trim_place --corners tt,ss_hot,ff_cold``. The figures go to
``build/lna_trim_place/CORNER/figures.json`` with one run folder a bench beside them. ``--steps`` sets the length
of each transient record as a count of fixed steps.
"""

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import hdl21 as h
import ihp_hdl21
import numpy as np

from bustle.analysis.corners import CORNERS
from bustle.bench.handcheck import HandCheckError, run_deck
from bustle.bench import lna as lna_bench
from bustle.bench.lna import MOS_MODELS, LnaBenchError
from bustle.lna import cancelling, study
from bustle.lna.parts import add_trimmed_source
from bustle.params.lna import LNA, Output, digest

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
BUILD = ROOT / "build" / "lna_trim_place"
WORKERS = 3
UNIT_CURRENT = 50e-6
COLUMNS = ("i(vstep)", "v(out)", "v(xdut.trim_gate)")

# rfout's DC at the calibrated code (0.56 to 0.62 V over the corners); it reaches the mirror only through the
# source's drain-gate capacitance and the source filter
RFOUT = 0.6

# transient records: 0.2 ns fixed steps, bit and step edges of 1 ns, one edge a window
STEP = 0.2e-9
EDGE = 1e-9
LEAD = 200e-9
STEPS = 15000
CODES = (0, 7)
OUT_STEP = 50e-3

# judgement: within 1 % of the final current over the last fifth of the window at least, and each peak of the
# error beyond a tenth of that band under 0.99 of the one before
BAND = 0.01
TAIL = 0.2
HYSTERESIS = 0.1
DECAY = 0.99
PEAKS = 8

# reported beside, not judged
FINE = 0.001

NOISE_FREQ = 1e9

# harness devices of the source side, whose noise is not the mirror's
SOURCE_SIDE = {"xsource_diode", "xsource_filter", "xsource_filter_cap", "xsource", "xsource_diode_degeneration",
               "xsource_degeneration"}


class PlaceError(RuntimeError):
    pass


# harness

def harness_name(params, filtered=True):
    return f"lna_trim_place_{digest(params)}" + ("" if filtered else "_short")


def harness(params: Output, filtered: bool = True) -> h.Module:
    """The output stage's trim mirror with every device on its nets, placed as ``output_stage`` places them.

    ``out`` and ``diode`` are the two ends of the stage's source_diode net, so that a bench source can sit between
    them. Without the filter the mirror's gate line is tied to its diode and the filter capacitor stays.
    """
    module = h.Module(name=harness_name(params, filtered))
    reference = module.add(h.Inout(name="reference", desc="pmos diode, the bias sink's current drawn out"))
    trims = [module.add(h.Input(name=f"trim{bit}", desc=f"trim bit {bit}, active high")) for bit in range(3)]
    out = module.add(h.Inout(name="out", desc="trim mirror output"))
    diode = module.add(h.Inout(name="diode", desc="source diode"))
    rfout = module.add(h.Inout(name="rfout", desc="source drain"))
    vdd = module.add(h.Inout(name="vdd", desc="supply"))
    vss = module.add(h.Inout(name="vss", desc="ground"))
    add_trimmed_source(module, params, reference, trims, out, diode, rfout, vdd, vss, gate_filter=filtered)
    return module


def write_netlist(module, path):
    ihp_hdl21.compile(module)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as stream:
        h.netlist(module, stream, fmt="spice")
    return path


def cells(text):
    """Ports and instances (name, nets, reference, parameters) of every subcircuit of a netlist."""
    return lna_bench.subcircuits(text, parameters=True)


def reference_of(found, cell, instance):
    if cell not in found:
        raise PlaceError(f"netlist has no subcircuit {cell}")
    for name, _, reference, _ in found[cell][1]:
        if name == instance:
            return reference
    raise PlaceError(f"{cell} has no instance {instance}")


def check_harness(harness_text, harness_top, lna_text, lna_top):
    """The harness must place every device of the LNA's output stage that sits on the trim mirror's nets, with the
    stage's own sizes and connections, and the same mirror cell."""
    harness_cells, lna_cells = cells(harness_text), cells(lna_text)
    stage = reference_of(lna_cells, lna_top, "xoutput")
    if harness_top not in harness_cells:
        raise PlaceError(f"harness netlist has no subcircuit {harness_top}")
    placed = {name: (nets, reference, parameters) for name, nets, reference, parameters in lna_cells[stage][1]}

    # out and diode are the two ends of the stage's source_diode net
    rename = {"out": "source_diode", "diode": "source_diode"}
    nets_used = set()
    for name, nets, reference, parameters in harness_cells[harness_top][1]:
        if name not in placed:
            raise PlaceError(f"harness instance {name} is not in {stage}")
        mapped = tuple(rename.get(net, net) for net in nets)
        if (mapped, reference, parameters) != placed[name]:
            raise PlaceError(f"harness instance {name} differs from {stage}'s: {' '.join(mapped)} {reference} "
                             f"{' '.join(parameters)} against {' '.join(placed[name][0])} {placed[name][1]} "
                             f"{' '.join(placed[name][2])}")
        nets_used.update(mapped)

    # whatever the harness leaves out must stay off its inner nets
    inner = nets_used - {"rfout", "vdd", "vss"}
    harness_names = {name for name, *_ in harness_cells[harness_top][1]}
    for name, (nets, _, _) in placed.items():
        if name not in harness_names and inner & set(nets):
            raise PlaceError(f"{stage} places {name} on {', '.join(sorted(inner & set(nets)))}, and the harness "
                             f"lacks it")

    mirror = reference_of(harness_cells, harness_top, "xtrim")
    if mirror != placed.get("xtrim", (None, None))[1]:
        raise PlaceError(f"harness places {mirror}, the stage {placed.get('xtrim', (None, None))[1]}")
    if harness_cells.get(mirror) != lna_cells.get(mirror):
        raise PlaceError(f"{mirror} differs between the harness and the LNA netlist")
    return stage


def mirror_roles(text, params):
    """Role of each instance of the trim mirror cell, from the net on its gate."""
    found = cells(text)
    if params.name not in found:
        raise PlaceError(f"netlist has no subcircuit {params.name}")
    roles = {}
    for name, nets, reference, _ in found[params.name][1]:
        if reference == "rhigh":
            roles[name] = "amplifier loads"
            continue
        if reference not in MOS_MODELS:
            raise PlaceError(f"{params.name}: no role for {name}, a {reference}")
        gate = nets[1]
        if gate == "gate":
            roles[name] = "units"
        elif gate == "iref":
            roles[name] = "reference diode"
        elif gate == "go":
            roles[name] = "output cascodes"
        elif gate == "gr":
            roles[name] = "reference cascode"
        elif gate in ("a", "cr"):
            roles[name] = "amplifiers"
        elif gate in params.trim_ports or gate == params.far_rail:
            roles[name] = "switches"
        elif gate == params.rail:
            roles[name] = "dummies"
        else:
            raise PlaceError(f"{params.name}: no role for {name} with its gate on {gate}")
    return roles


# runs

def run(deck, folder, corner, code, netlist, values):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    text = study.fill((BENCHES / f"lna_trim_place_{deck}.sp").read_text(), values)
    try:
        run_deck(folder, text, study.header(corner, code, netlist))
    except HandCheckError as error:
        raise PlaceError(str(error)) from error
    return folder


def sink_current(params=LNA):
    """Current the bias draws out of the output stage's reference diode (A)."""
    units = dict(params.bias.sinks).get("trim_reference")
    if units is None:
        raise PlaceError("the LNA's bias has no trim_reference sink")
    return units * UNIT_CURRENT


def edge_time(steps, index):
    """Start of edge index of a record (the end of the record for index 2)."""
    return (round(LEAD / STEP) + index * steps) * STEP


def record_steps(steps):
    return round(LEAD / STEP) + 2 * steps


def record_values(dut, sink, code_a, code_b, offset_a, offset_b, steps):
    """Deck values of a record that goes from state a to b at the first edge and back at the second, each edge
    followed by steps fixed steps."""
    return {
        "dut": dut, "sink": f"{sink:.6e}", "rfout": RFOUT,
        "code_a": code_a, "code_b": code_b, "offset_a": f"{offset_a:.6e}", "offset_b": f"{offset_b:.6e}",
        "first": f"{edge_time(steps, 0):.6e}", "second": f"{edge_time(steps, 1):.6e}", "edge": f"{EDGE:.6e}",
        "tstep": f"{STEP:.6e}", "tstop": f"{record_steps(steps) * STEP:.6e}",
    }


# records and their judgement

def read_record(path, steps, columns=COLUMNS):
    """Time and columns of a linearized record of steps fixed steps from time zero."""
    path = Path(path)
    if not path.is_file():
        raise PlaceError(f"no {path.name} in {path.parent}")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise PlaceError(f"{path.name} is empty")
    expected = ["time", *columns]
    number, header = lines[0]
    if header.split() != expected:
        raise PlaceError(f"{path.name} line {number}: header {header.strip()!r} is not {' '.join(expected)!r}")
    rows = []
    for number, line in lines[1:]:
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != len(expected):
            raise PlaceError(f"{path.name} line {number}: cannot read {line!r}")
        if not all(math.isfinite(value) for value in row):
            raise PlaceError(f"{path.name} line {number}: {line!r} is not finite")
        rows.append(row)
    if len(rows) != steps + 1:
        raise PlaceError(f"{path.name} holds {len(rows)} samples, expected {steps + 1}")
    time, *values = np.array(rows).T
    if abs(time[0]) > 1e-3 * STEP or np.any(np.abs(np.diff(time) - STEP) > 1e-3 * STEP):
        raise PlaceError(f"{path.name} is not on the {STEP * 1e9:g} ns step from time zero")
    return time, dict(zip(columns, values))


def read_lines(path):
    try:
        return lna_bench.read_lines(path)
    except LnaBenchError as error:
        raise PlaceError(str(error)) from error


def read_values(path):
    try:
        return lna_bench.read_values(path)
    except LnaBenchError as error:
        raise PlaceError(str(error)) from error


def read_settled(path):
    """Settled current (A) of state 0 and state 1 from the 'state0 = amps' lines of the operating points."""
    values = read_values(path)
    missing = [name for name in ("state0", "state1") if name not in values]
    if missing:
        raise PlaceError(f"{Path(path).name} lacks {', '.join(missing)}")
    if len(values) != 2:
        raise PlaceError(f"{Path(path).name} holds {', '.join(sorted(set(values) - {'state0', 'state1'}))} as well")
    return {0: values["state0"], 1: values["state1"]}


def excursions(error, threshold):
    """Peak |error| of each excursion beyond +-threshold; one ends where the error passes the opposite bound."""
    peaks, side = [], 0
    for value in error:
        if abs(value) <= threshold:
            continue
        sign = 1 if value > 0 else -1
        if sign != side:
            peaks.append(abs(value))
            side = sign
        else:
            peaks[-1] = max(peaks[-1], abs(value))
    return peaks


def settling(elapsed, error, band):
    """Time of the first sample after the last one outside +-band; inf if the last sample is outside."""
    outside = np.flatnonzero(np.abs(error) > band)
    if not len(outside):
        return 0.0
    if outside[-1] + 1 < len(elapsed):
        return float(elapsed[outside[-1] + 1])
    return math.inf


def edge_figures(time, current, edge, end, final):
    """Overshoot, settling and decay of a current after an edge starting at time edge, seen up to time end."""
    if not (math.isfinite(final) and final != 0):
        raise PlaceError(f"final current {final} A is not usable")
    tolerance = 1e-6 * (time[1] - time[0])
    before = np.flatnonzero(time <= edge + tolerance)
    inside = np.flatnonzero((time >= edge - tolerance) & (time <= end + tolerance))
    if not len(before) or len(inside) < 3 or time[-1] < end - tolerance:
        raise PlaceError(f"record from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns does not hold the window from "
                         f"{edge * 1e9:g} to {end * 1e9:g} ns")
    initial = float(current[before[-1]])
    step = final - initial
    if step == 0:
        raise PlaceError(f"no step at {edge * 1e9:g} ns")
    elapsed, error = time[inside] - edge, current[inside] - final
    band = BAND * abs(final)
    settle = settling(elapsed, error, band)
    fine = settling(elapsed, error, FINE * abs(final))
    peaks = excursions(error, HYSTERESIS * band)

    # overshoot lies on the far side of the final value from the first excursion, which is the step itself or,
    # where the step is smaller than the hysteresis, the kick of the edge
    leaving = np.flatnonzero(np.abs(error) > HYSTERESIS * band)
    side = np.sign(error[leaving[0]]) if len(leaving) else -np.sign(step)
    beyond = max(0.0, float(np.max(-side * error)))
    ratios = [later / earlier for earlier, later in zip(peaks, peaks[1:])]
    settled = settle <= (1 - TAIL) * (end - edge)
    decays = all(ratio <= DECAY for ratio in ratios)
    return {
        "initial_ua": 1e6 * initial,
        "final_ua": 1e6 * final,
        "step_ua": 1e6 * step,
        "overshoot_pct": 100 * beyond / abs(step),
        "overshoot_of_final_pct": 100 * beyond / abs(final),
        "settle_ns": None if math.isinf(settle) else 1e9 * settle,
        "settle_fine_ns": None if math.isinf(fine) else 1e9 * fine,
        "window_ns": 1e9 * (end - edge),
        "peaks_ua": [1e6 * peak for peak in peaks[:PEAKS]],
        "worst_peak_ratio": max(ratios) if ratios else None,
        "settled": bool(settled),
        "decays": bool(decays),
        "passes": bool(settled and decays),
    }


def record_figures(folder, steps):
    """Both edges of a record, each judged against the settled current of the state it goes to."""
    time, columns = read_record(folder / "tran.txt", record_steps(steps))
    settled = read_settled(folder / "settled.txt")
    first, second, end = (edge_time(steps, index) for index in range(3))
    current, gate = columns["i(vstep)"], columns["v(xdut.trim_gate)"]
    figures = {"there": edge_figures(time, current, first, second, settled[1]),
               "back": edge_figures(time, current, second, end, settled[0])}
    for side, start, stop in (("there", first, second), ("back", second, end)):
        figures[side]["gate_kick_mv"] = 1e3 * kick(time, gate, start, stop)
    return figures


def kick(time, voltage, edge, end):
    """Largest move of a voltage away from its value at the start of the edge, with its sign, up to end."""
    tolerance = 1e-6 * (time[1] - time[0])
    inside = (time >= edge - tolerance) & (time <= end + tolerance)
    moves = voltage[inside] - voltage[inside][0]
    return float(moves[np.argmax(np.abs(moves))])


def transient(case, folder, corner, netlist, dut, steps, code=0):
    """Code step from 0 to 7 and back, or a step of the out node 50 mV down from the diode and back at code."""
    if case == "code_step":
        values = record_values(dut, sink_current(), CODES[0], CODES[1], 0.0, 0.0, steps)
    else:
        values = record_values(dut, sink_current(), code, code, 0.0, OUT_STEP, steps)
    run("tran", folder, corner, code, netlist, values)
    figures = record_figures(folder, steps)
    if case == "out_step":
        figures["rout_mohm"] = 1e-6 * OUT_STEP / abs(1e-6 * figures["there"]["step_ua"])
    return figures


# noise

def harness_noise(folder, roles):
    """Noise current (A/sqrt(Hz)) in the sensing source, the mirror's part of it without the source side, and each
    instance's part, the mirror's split by role."""
    pairs = read_lines(folder / "noise_spectrum.txt")
    spectrum = dict(pairs)
    if "onoise_spectrum" not in spectrum:
        raise PlaceError("noise_spectrum.txt lacks onoise_spectrum")
    total = spectrum["onoise_spectrum"] ** 2
    shares = lna_bench.device_shares(pairs)
    if not shares or abs(sum(shares.values()) / total - 1) > 0.02:
        raise PlaceError(f"device shares sum to {sum(shares.values()):.4g} A^2/Hz against {total:.4g}")
    groups = group_shares(shares, roles)
    source_side = sum(value for key, value in groups.items() if key in SOURCE_SIDE)
    current = read_values(folder / "current.txt")
    if "i(vsense)" not in current:
        raise PlaceError("current.txt lacks i(vsense)")
    return {
        "mirror_current_ua": 1e6 * current["i(vsense)"],
        "total_a_rthz": math.sqrt(total),
        "mirror_side_a_rthz": math.sqrt(max(0.0, total - source_side)),
        "groups_a_rthz": {key: math.sqrt(value) for key, value in groups.items()},
    }


def instance_path(key):
    """Instance path of a noise share, the device letter and the model suffix of the kit's devices dropped."""
    path = key.split(".")[1:]
    return path[:-1] if len(path) > 1 else path


def group_shares(shares, roles, top=("xdut",), mirror="xtrim"):
    """Shares summed over each instance below top, the mirror's split by role (A^2/Hz or V^2/Hz)."""
    groups = {}
    depth = len(top)
    for key, value in shares.items():
        path = instance_path(key)
        if tuple(path[:depth]) != tuple(top) or len(path) <= depth:
            continue
        name = path[depth]
        if name == mirror and roles is not None and len(path) > depth + 1:
            role = roles.get(path[depth + 1])
            if role is None:
                raise PlaceError(f"noise share {key} is of no known device of the mirror")
            name = f"{mirror} {role}"
        groups[name] = groups.get(name, 0.0) + value
    return dict(sorted(groups.items(), key=lambda item: -item[1]))


def lna_noise_shares(results, roles):
    """Share of the LNA's noise factor of the trim mirror, by role, and of its gate filter resistor."""
    source = results["source_noise_v2_hz"]
    groups = group_shares(results["shares_v2_hz"], roles, top=("xdut", "xoutput"))
    mirror = {key.split(" ", 1)[1]: value / source for key, value in groups.items() if key.startswith("xtrim ")}
    if not mirror:
        raise PlaceError("the LNA's noise run holds no share of xdut.xoutput.xtrim")
    return {
        "noise_factor": 1 + results["output_noise_v2_hz"] / source,
        "mirror_share": sum(mirror.values()),
        "filter_share": groups.get("xtrim_filter", 0.0) / source,
        "mirror_roles": dict(sorted(mirror.items(), key=lambda item: -item[1])),
        "output_stage_share": {key: value / source for key, value in groups.items()},
    }


# driver

def calibrated_code(folder, corner, netlist, top):
    """Code whose S21 at 1 GHz is nearest the target, from the study's S-parameter bench on the LNA."""
    study.run("sp", folder, corner, 0, netlist, {"dut": top, "codes": " ".join(str(code) for code in lna_bench.CODES)})
    gains = {code: lna_bench.s_figures(*lna_bench.read_touchstone(folder / f"sp_code{code}.s2p"))["s21_1g_db"]
             for code in lna_bench.CODES}
    return study.calibrate(gains), gains


def lna_noise(folder, corner, code, netlist, top, roles):
    study.run("noise", folder, corner, code, netlist, {"dut": top})
    results = lna_bench.noise_results(folder)
    return {"nf_1g_db": results["nf_1g_db"], **lna_noise_shares(results, roles)}


def harness_noise_run(folder, corner, code, netlist, dut, roles):
    run("noise", folder, corner, code, netlist, {"dut": dut, "sink": f"{sink_current():.6e}", "rfout": RFOUT,
                                                  "freq": f"{NOISE_FREQ:.6e}"})
    return harness_noise(folder, roles)


def netlists(folder=BUILD, params=LNA):
    """The LNA top cell and the two harnesses, netlisted from the one parameter set and checked against each
    other."""
    lna = folder / "lna.spice"
    top = study.write_netlist(cancelling, params, lna)
    paths, names = {"lna": lna}, {"lna": top}
    for key, filtered in (("filtered", True), ("short", False)):
        module = harness(params.output, filtered)
        paths[key] = write_netlist(module, folder / f"{module.name}.spice")
        names[key] = module.name
    check_harness(paths["filtered"].read_text(), names["filtered"], lna.read_text(), top)
    roles = mirror_roles(paths["filtered"].read_text(), params.output.mirror)
    return paths, names, roles


def measure(corners, steps):
    # figures of an earlier run must not outlive a failed one
    for name in corners:
        (BUILD / name / "figures.json").unlink(missing_ok=True)
    paths, names, roles = netlists()
    figures = {name: {"corner": name, "process": CORNERS[name].process, "passives": CORNERS[name].passives,
                      "temperature_c": CORNERS[name].temperature, "vdd": CORNERS[name].vdd,
                      "harness": names["filtered"], "lna": names["lna"], "sink_ua": 1e6 * sink_current(),
                      "rfout_v": RFOUT, "step_ns": 1e9 * STEP, "window_steps": steps} for name in corners}
    with ThreadPoolExecutor(WORKERS) as pool:
        calibrations = {name: pool.submit(calibrated_code, BUILD / name / "lna_sp", CORNERS[name], paths["lna"],
                                          names["lna"]) for name in corners}
        jobs = {(name, "code_step"): pool.submit(transient, "code_step", BUILD / name / "code_step", CORNERS[name],
                                                 paths["filtered"], names["filtered"], steps) for name in corners}
        for name in corners:
            code, gains = calibrations[name].result()
            figures[name]["cal_code"] = code
            figures[name]["gain_by_code_db"] = {str(key): value for key, value in gains.items()}
            corner = CORNERS[name]
            jobs[(name, "out_step")] = pool.submit(transient, "out_step", BUILD / name / "out_step", corner,
                                                   paths["filtered"], names["filtered"], steps, code)
            for key in ("filtered", "short"):
                jobs[(name, f"noise_{key}")] = pool.submit(harness_noise_run, BUILD / name / f"noise_{key}", corner,
                                                           code, paths[key], names[key], roles)
            jobs[(name, "lna_noise")] = pool.submit(lna_noise, BUILD / name / "lna_noise", corner, code,
                                                    paths["lna"], names["lna"], roles)
        for (name, key), job in jobs.items():
            figures[name][key] = job.result()
    return figures


def passes(figures):
    return all(figures[case][edge]["passes"] for case in ("code_step", "out_step") for edge in ("there", "back"))


def summary(results):
    def edge(case, side, key, form):
        def get(figures):
            value = figures[case][side][key]
            return "open" if value is None else form.format(value)
        return get

    rows = [("cal_code", lambda figures: str(figures["cal_code"]))]
    for side, arrow in (("there", "up"), ("back", "back")):
        rows += [(f"code 0-7 {arrow} step (uA)", edge("code_step", side, "step_ua", "{:.2f}")),
                 (f"code 0-7 {arrow} overshoot (%)", edge("code_step", side, "overshoot_pct", "{:.1f}")),
                 (f"code 0-7 {arrow} settle (ns)", edge("code_step", side, "settle_ns", "{:.0f}")),
                 (f"code 0-7 {arrow} passes", edge("code_step", side, "passes", "{}"))]
    rows.append(("out 50 mV Rout (Mohm)", lambda figures: f"{figures['out_step']['rout_mohm']:.2f}"))
    for side, arrow in (("there", "down"), ("back", "back")):
        rows += [(f"out 50 mV {arrow} overshoot (% of I)", edge("out_step", side, "overshoot_of_final_pct",
                                                              "{:.2f}")),
                 (f"out 50 mV {arrow} settle (ns)", edge("out_step", side, "settle_ns", "{:.1f}")),
                 (f"out 50 mV {arrow} passes", edge("out_step", side, "passes", "{}"))]
    rows += [(f"noise, {key} (pA/rtHz)",
              lambda figures, key=key: f"{1e12 * figures[f'noise_{key}']['mirror_side_a_rthz']:.3f}")
             for key in ("filtered", "short")]
    rows += [(f"{key} share of F", lambda figures, key=key: f"{figures['lna_noise'][f'{key}_share']:.2e}")
             for key in ("mirror", "filter")]
    names = list(results)
    lines = [f"{'figure':<32}" + "".join(f"{name:>12}" for name in names)]
    for label, get in rows:
        lines.append(f"{label:<32}" + "".join(f"{get(results[name]):>12}" for name in names))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bustle.bench.lna_trim_place",
                                     description="the LNA's trim mirror in place: transients and noise")
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold")
    parser.add_argument("--steps", type=int, default=STEPS, help="fixed steps after each edge")
    args = parser.parse_args(argv)
    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    unknown = [name for name in corners if name not in CORNERS]
    if unknown or not corners:
        raise PlaceError(f"unknown corner {', '.join(unknown)}; known: {', '.join(CORNERS)}")
    if args.steps < 100:
        raise PlaceError(f"--steps {args.steps} is too short a record")

    results = measure(corners, args.steps)
    command = " ".join(["python -m bustle.bench.lna_trim_place", *(sys.argv[1:] if argv is None else argv)])
    for name, figures in results.items():
        figures["command"] = command
        path = BUILD / name / "figures.json"
        path.write_text(json.dumps(figures, indent=1) + "\n")
        print(f"{name}: figures in {path}")
    print(summary(results))
    failed = [name for name, figures in results.items() if not passes(figures)]
    if failed:
        raise PlaceError(f"a step does not settle or rings at {', '.join(failed)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlaceError, LnaBenchError) as error:
        sys.exit(f"lna_trim_place: {error}")
