"""Schematic study benches for the LNA forms.

Run as ``python -m bustle.lna.study bustle.lna.plain --corners tt,ss_hot,ff_cold``. MODULE is a dotted module
path or a ``.py`` file exposing ``PARAMS`` and ``generator(params)``, or the name of a registered LNA block. The figures go to
``build/lna_study/FORM/CORNER/figures.json`` with one run folder a bench beside them. ``--case headroom`` runs
the operating point at every code at ss, -40 C and 1.14 V. ``--code N`` skips the calibration and
``--all-codes`` measures noise and IM3 at every code as well. ``--params m1_w=2`` overrides fields of the
form's parameter set and writes to its own folder.
"""

import argparse
import dataclasses
import importlib
import importlib.util
import json
import math
import re
import sys
import types
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import hdl21 as h
import ihp_hdl21
import numpy as np

from bustle.analysis.corners import CASES, CORNERS
from bustle.bench.calibrate import CalibrationError, pick
from bustle.bench.handcheck import HandCheckError, kit, run_deck
from bustle.bench.lna import (CODES, FREQ, RS, LnaBenchError, devices, node_voltage, op_figures, probes,
                              read_lines, read_touchstone, read_values, s_figures, subcircuits)
from bustle.params.lna import BLOCKS

# one error for the study and the benches' post-processing it shares
StudyError = LnaBenchError

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
BUILD = ROOT / "build" / "lna_study"
WORKERS = 2

BOLTZMANN = 1.380649e-23
T0 = 290.0
RL = 50.0
PORTS = ["rfin", "rfout", "iref", "trim0", "trim1", "trim2", "vdd", "vss"]

# two-tone record; the step is 1/64 of a 1 GHz period and the window two periods of the 10 MHz grid
TONES = (990e6, 1010e6)
STEP = 1 / 64e9
SETTLE = 100e-9
PERIODS = 2
FLOOR_MARGIN_DB = 10.0


# form loading and netlisting

def load_form(name):
    if name in BLOCKS:
        from bustle.lna import cancelling

        return types.SimpleNamespace(PARAMS=BLOCKS[name], generator=cancelling.generator)
    if name.endswith(".py"):
        path = Path(name).resolve()
        if not path.is_file():
            raise StudyError(f"no form file {path}")
        spec = importlib.util.spec_from_file_location(path.stem, path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    else:
        module = importlib.import_module(name)
    for attribute in ("PARAMS", "generator"):
        if not hasattr(module, attribute):
            raise StudyError(f"form {name} has no {attribute}")
    return module


def override(params, pairs):
    """Copy of a frozen parameter set with key=value pairs applied, each cast to the field's type."""
    fields = {field.name for field in dataclasses.fields(params)}
    changes = {}
    for pair in pairs:
        key, separator, text = pair.partition("=")
        if not separator or key not in fields:
            raise StudyError(f"--params {pair!r}: expected key=value with key one of {', '.join(sorted(fields))}")
        current = getattr(params, key)
        try:
            if isinstance(current, bool):
                if text.lower() not in ("true", "false", "1", "0"):
                    raise ValueError(text)
                value = text.lower() in ("true", "1")
            elif isinstance(current, (int, float, str)):
                value = type(current)(text)
            else:
                raise StudyError(f"--params {key}: cannot set a field of type {type(current).__name__}")
        except ValueError as error:
            raise StudyError(f"--params {pair!r}: not a {type(current).__name__}") from error
        changes[key] = value
    return dataclasses.replace(params, **changes)


def write_netlist(form, params, path):
    module = form.generator(params)
    ihp_hdl21.compile(module)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as stream:
        h.netlist(module, stream, fmt="spice")
    top = subcircuits(path.read_text()).get(module.name)
    if top is None:
        raise StudyError(f"netlist {path} has no subcircuit {module.name}")
    if top[0] != PORTS:
        raise StudyError(f"{module.name} has ports {' '.join(top[0])}, expected {' '.join(PORTS)}")
    return module.name


# decks and runs

def header(corner, code, netlist):
    process, passives, temperature, supply = corner
    models = kit() / "models"
    return [
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{passives}",
        f".lib {models / 'cornerCAP.lib'} cap_{passives}",
        f".temp {temperature}",
        f".param vdd={supply}",
        f".param code={code}",
        f".include {netlist}",
    ]


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@\w+@", text)
    if left:
        raise StudyError(f"deck placeholders left unfilled: {', '.join(sorted(set(left)))}")
    return text


def run(bench, folder, corner, code, netlist, values, extra=None):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    if extra:
        for name, text in extra.items():
            (folder / name).write_text(text)
    deck = fill((BENCHES / f"lna_study_{bench}.sp").read_text(), values)
    try:
        run_deck(folder, deck, header(corner, code, netlist))
    except HandCheckError as error:
        raise StudyError(str(error)) from error
    return folder


# s-parameters

def calibrate(gains):
    """Code whose gain is nearest the target; a tie goes to the lower code."""
    try:
        return pick(gains)
    except CalibrationError as error:
        raise StudyError(f"calibration: {error}") from error


# noise

def noise_figure(output_noise, gain, temperature=T0, resistance=RS):
    """NF (dB) from the output noise density (V^2/Hz) of everything but the source and the gain from its EMF."""
    if not (math.isfinite(output_noise) and output_noise >= 0):
        raise StudyError(f"output noise {output_noise} V^2/Hz is not a density")
    if not (math.isfinite(abs(gain)) and abs(gain) > 0):
        raise StudyError(f"gain {gain} is not usable")
    source = 4 * BOLTZMANN * temperature * resistance * abs(gain) ** 2
    return 10 * math.log10((output_noise + source) / source)


def device_shares(pairs):
    """Output noise density (V^2/Hz) of each device from the noise summary lines (V/sqrt(Hz)).

    A device's own line carries its total, and its generators follow on lines named after it with a suffix.
    """
    names = [name for name, _ in pairs if name.startswith("onoise_") and name not in ("onoise_spectrum",
                                                                                       "onoise_total")]
    totals = {name for name in names if any(other.startswith(name + "_") for other in names)}
    shares = {}
    for name, value in pairs:
        if name not in names:
            continue
        if name in totals or not any(name.startswith(total + "_") for total in totals):
            shares[name[len("onoise_"):]] = shares.get(name[len("onoise_"):], 0.0) + value ** 2
    return shares


def noise_results(folder):
    gain_values = read_values(folder / "gain.txt")
    pairs = read_lines(folder / "noise_spectrum.txt")
    spectrum = {name: value for name, value in pairs}
    for key in ("gain_re", "gain_im"):
        if key not in gain_values:
            raise StudyError(f"gain.txt lacks {key}")
    for key in ("onoise_spectrum", "inoise_spectrum"):
        if key not in spectrum:
            raise StudyError(f"noise_spectrum.txt lacks {key}")
    gain = complex(gain_values["gain_re"], gain_values["gain_im"])
    output = spectrum["onoise_spectrum"] ** 2

    # the noise run's own gain must agree with the ac run's
    if spectrum["inoise_spectrum"] <= 0:
        raise StudyError("input-referred noise is not positive")
    noise_gain = spectrum["onoise_spectrum"] / spectrum["inoise_spectrum"]
    if abs(noise_gain / abs(gain) - 1) > 0.01:
        raise StudyError(f"noise gain {noise_gain:.4g} and ac gain {abs(gain):.4g} disagree")

    shares = device_shares(pairs)
    total = sum(shares.values())
    if shares and abs(total / output - 1) > 0.02:
        raise StudyError(f"device shares sum to {total:.4g} V^2/Hz against {output:.4g}")
    return {
        "nf_1g_db": noise_figure(output, gain),
        "gain_1g_db": 20 * math.log10(abs(gain)),
        "output_noise_v2_hz": output,
        "source_noise_v2_hz": 4 * BOLTZMANN * T0 * RS * abs(gain) ** 2,
        "shares_v2_hz": dict(sorted(shares.items(), key=lambda item: -item[1])),
    }


def noise_budget(shares):
    """Device shares summed over each instance at the DUT's top level."""
    budget = {}
    for key, value in shares.items():
        path = key.split(".")
        name = path[2] if len(path) > 3 and path[1] == "xdut" else "bench"
        budget[name] = budget.get(name, 0.0) + value
    return dict(sorted(budget.items(), key=lambda item: -item[1]))


# two-tone

def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no {path.name} in {path.parent}")
    lines = path.read_text().splitlines()
    if not lines:
        raise StudyError(f"{path.name} is empty")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise StudyError(f"{path.name}: {error}") from error
    if table.ndim != 2 or table.shape[1] != 4 or len(table) < 2:
        raise StudyError(f"{path.name}: expected time and three voltages a row")
    if not np.all(np.isfinite(table)):
        raise StudyError(f"{path.name} holds a value that is not finite")
    return table.T


def grid(tones):
    """Largest frequency of which both tones are multiples (Hz)."""
    return float(math.gcd(*(round(tone) for tone in tones)))


def window(time, settle=SETTLE, periods=PERIODS, tones=TONES):
    """Slice of a uniform record holding exactly periods periods of the tones' common grid after settle."""
    step = time[1] - time[0]
    if np.any(np.abs(np.diff(time) - step) > 1e-6 * step):
        raise StudyError("record is not on one fixed step")
    length = periods / grid(tones)
    start = settle / step
    count = length / step
    if periods < 2 or abs(start - round(start)) > 1e-6 or abs(count - round(count)) > 1e-6:
        raise StudyError(f"window of {periods} periods of {grid(tones) / 1e6:g} MHz from {settle * 1e9:g} ns is not coherent "
                         f"with the {step * 1e12:g} ps step")
    for tone in tones:
        cycles = tone * length
        if abs(cycles - round(cycles)) > 1e-6:
            raise StudyError(f"{tone / 1e6:g} MHz is not coherent with the {length * 1e9:g} ns window")
    start, count = round(start), round(count)
    if start + count > len(time):
        raise StudyError(f"record ends at {time[-1] * 1e9:g} ns, before the window does")
    return slice(start, start + count)


def spectrum(values):
    """Complex amplitude of each bin of a coherent record."""
    return 2 * np.fft.rfft(values) / len(values)


def dbm(watts):
    return 10 * math.log10(watts / 1e-3) if watts > 0 else -math.inf


def two_tone(time, source, port, output, tones=TONES, settle=SETTLE, periods=PERIODS, rs=RS, rl=RL):
    """IIP3 from a two-tone record; the worse IM3 product sets the figure."""
    cut = window(time, settle, periods, tones)
    length = periods / grid(tones)
    bin_of = lambda frequency: round(frequency * length)
    v_port = spectrum(port[cut])
    current = spectrum((source[cut] - port[cut]) / rs)
    v_out = spectrum(output[cut])
    low, high = sorted(tones)
    products = {low: 2 * low - high, high: 2 * high - low}

    # floor from the bins that no product of the two tones can reach
    bins = np.arange(len(v_out))
    free = (bins % periods != 0) & (bins >= bin_of(low / 2)) & (bins <= bin_of(1.5 * high))
    if not np.any(free):
        raise StudyError("no free bin for the noise floor")
    floor = dbm(float(np.median(np.abs(v_out[free]) ** 2)) / (2 * rl))

    sides = {}
    for tone, product in products.items():
        pin = dbm(0.5 * float(np.real(v_port[bin_of(tone)] * np.conj(current[bin_of(tone)]))))
        if not math.isfinite(pin):
            raise StudyError(f"no power enters the input at {tone / 1e6:g} MHz")
        fundamental = dbm(abs(v_out[bin_of(tone)]) ** 2 / (2 * rl))
        im3 = dbm(abs(v_out[bin_of(product)]) ** 2 / (2 * rl))
        if im3 < floor + FLOOR_MARGIN_DB:
            raise StudyError(f"IM3 at {product / 1e6:g} MHz is {im3:.1f} dBm, within {FLOOR_MARGIN_DB:g} dB of "
                             f"the floor at {floor:.1f} dBm")
        sides[tone] = {"pin_dbm": pin, "fundamental_dbm": fundamental, "im3_dbm": im3,
                       "iip3_dbm": pin + (fundamental - im3) / 2, "im3_dbc": im3 - fundamental}
    worst = min(sides, key=lambda tone: sides[tone]["iip3_dbm"])
    return {
        "iip3_dbm": sides[worst]["iip3_dbm"],
        "im3_dbc": sides[worst]["im3_dbc"],
        "pin_dbm": sides[worst]["pin_dbm"],
        "worst_product_mhz": products[worst] / 1e6,
        "floor_dbm": floor,
        "sides": {f"{tone / 1e6:g}": side for tone, side in sides.items()},
    }


# operating point

def op_results(values, mos):
    figures = op_figures(values, mos)
    figures["margin_min_v"] = figures.pop("margin_min_mv") / 1e3
    if "switch_margin_min_mv" in figures:
        figures["switch_margin_min_v"] = figures.pop("switch_margin_min_mv") / 1e3
    for name, node in (("v_rfin", "rfin"), ("v_x", "xdut.x"), ("v_rfout", "rfout")):
        figures[name] = node_voltage(values, node)
    return figures


# driver

def corner_runs(form_name, top, netlist, mos, name, corner, codes, fixed, all_codes):
    folder = BUILD / form_name / name
    dut = {"dut": top}
    code_list = " ".join(str(code) for code in codes)
    figures = {"corner": name, "process": corner[0], "passives": corner[1], "temperature_c": corner[2],
               "vdd": corner[3], "netlist": str(netlist)}

    # s-parameters at every code and the calibrated code
    sp = run("sp", folder / "sp", corner, codes[0], netlist, {**dut, "codes": code_list})
    by_code = {code: s_figures(*read_touchstone(sp / f"sp_code{code}.s2p")) for code in codes}
    gains = {code: by_code[code]["s21_1g_db"] for code in codes}
    code = fixed if fixed is not None else calibrate(gains)
    figures["cal_code"] = code
    figures["calibrated"] = fixed is None
    figures["sp"] = by_code[code]
    figures["gain_by_code_db"] = {str(key): value for key, value in gains.items()}
    worst = min(codes, key=lambda key: by_code[key]["k_min"])
    figures["k_min_all_codes"] = by_code[worst]["k_min"]
    figures["k_min_code"] = worst
    figures["sp_by_code"] = {str(key): value for key, value in by_code.items()}

    # noise, two-tone and operating point, two at a time
    measured = list(codes) if all_codes else [code]
    stop = SETTLE + PERIODS / grid(TONES)
    jobs = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for each in measured:
            jobs[("noise", each)] = pool.submit(run, "noise", folder / f"noise_code{each}", corner, each, netlist, dut)
            jobs[("im3", each)] = pool.submit(run, "im3", folder / f"im3_code{each}", corner, each, netlist,
                                              {**dut, "step": f"{STEP:.6e}", "stop": f"{stop:.6e}"})
        jobs[("op", None)] = pool.submit(run, "op", folder / "op", corner, codes[0], netlist,
                                         {**dut, "codes": " ".join(str(key) for key in CODES)},
                                         {"probes.sp": probes(mos)})
        done = {key: job.result() for key, job in jobs.items()}

    noise, im3 = {}, {}
    for each in measured:
        noise[each] = noise_results(done[("noise", each)])
        noise[each]["budget_v2_hz"] = noise_budget(noise[each]["shares_v2_hz"])
        im3[each] = two_tone(*read_record(done[("im3", each)] / "im3.txt"))
    figures["noise"] = noise[code]
    figures["im3"] = im3[code]
    if all_codes:
        figures["noise_by_code"] = {str(key): value["nf_1g_db"] for key, value in noise.items()}
        figures["im3_by_code"] = {str(key): value["iip3_dbm"] for key, value in im3.items()}
    figures["op_by_code"] = {str(key): op_results(read_values(done[("op", None)] / f"op_code{key}.txt"), mos)
                             for key in CODES}
    figures["op"] = figures["op_by_code"][str(code)]
    return figures


def headroom_run(form_name, top, netlist, mos, name, corner):
    folder = BUILD / form_name / name
    op = run("op", folder / "op", corner, 0, netlist, {"dut": top, "codes": " ".join(str(key) for key in CODES)},
             {"probes.sp": probes(mos)})
    by_code = {str(key): op_results(read_values(op / f"op_code{key}.txt"), mos) for key in CODES}
    worst = min(by_code, key=lambda key: by_code[key]["margin_min_v"])
    return {"corner": name, "process": corner[0], "passives": corner[1], "temperature_c": corner[2],
            "vdd": corner[3], "netlist": str(netlist), "op_by_code": by_code, "margin_min_v":
            by_code[worst]["margin_min_v"], "margin_device": by_code[worst]["margin_device"], "margin_code": int(worst)}


def summary(results):
    rows = [
        ("cal_code", lambda r: r["cal_code"], "{}"),
        ("S21 1 GHz (dB)", lambda r: r["sp"]["s21_1g_db"], "{:.2f}"),
        ("BW 3 dB (GHz)", lambda r: r["sp"]["bw_3db_ghz"], "{:.2f}"),
        ("S11 max (dB)", lambda r: r["sp"]["s11_max_db"], "{:.2f}"),
        ("S22 1 GHz (dB)", lambda r: r["sp"]["s22_1g_db"], "{:.2f}"),
        ("K min, cal code", lambda r: r["sp"]["k_min"], "{:.2f}"),
        ("K min, all codes", lambda r: r["k_min_all_codes"], "{:.2f}"),
        ("NF 1 GHz (dB)", lambda r: r["noise"]["nf_1g_db"], "{:.2f}"),
        ("IIP3 (dBm)", lambda r: r["im3"]["iip3_dbm"], "{:.2f}"),
        ("Pin a tone (dBm)", lambda r: r["im3"]["pin_dbm"], "{:.2f}"),
        ("IDD (mA)", lambda r: r["op"]["idd_ma"], "{:.3f}"),
        ("least margin (V)", lambda r: r["op"]["margin_min_v"], "{:.3f}"),
        ("V(rfin) (V)", lambda r: r["op"]["v_rfin"], "{:.3f}"),
        ("V(x) (V)", lambda r: r["op"]["v_x"], "{:.3f}"),
        ("V(rfout) (V)", lambda r: r["op"]["v_rfout"], "{:.3f}"),
    ]
    names = list(results)
    lines = [f"{'figure':<20}" + "".join(f"{name:>12}" for name in names)]
    for label, get, form in rows:
        cells = []
        for name in names:
            try:
                value = get(results[name])
                cells.append("open" if value is None else form.format(value))
            except KeyError:
                cells.append("-")
        lines.append(f"{label:<20}" + "".join(f"{cell:>12}" for cell in cells))
    return "\n".join(lines)


def headroom_summary(result):
    lines = [f"{'code':<6}{'IDD mA':>9}{'margin V':>10}  {'device':<40}{'rfin':>7}{'x':>7}{'rfout':>7}"]
    for code, row in result["op_by_code"].items():
        lines.append(f"{code:<6}{row['idd_ma']:>9.3f}{row['margin_min_v']:>10.3f}  {row['margin_device']:<40}"
                     f"{row['v_rfin']:>7.3f}{row['v_x']:>7.3f}{row['v_rfout']:>7.3f}")
    return "\n".join(lines)


def folder_name(form, pairs):
    name = form.rsplit(".", 1)[-1].removesuffix(".py") if not form.endswith(".py") else Path(form).stem
    if pairs:
        name += "_" + "_".join(re.sub(r"[^\w.]", "", pair.replace("=", "")) for pair in pairs)
    return name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bustle.lna.study", description="LNA study benches on one form")
    parser.add_argument("module", help="form module (dotted path or .py file)")
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold")
    parser.add_argument("--case", choices=sorted(CASES))
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--code", type=int, choices=list(CODES))
    choice.add_argument("--all-codes", action="store_true")
    parser.add_argument("--params", nargs="*", default=[], metavar="KEY=VALUE")
    args = parser.parse_args(argv)

    form = load_form(args.module)
    params = override(form.PARAMS, args.params)
    form_name = folder_name(args.module, args.params)
    netlist = BUILD / form_name / "netlist.spice"
    top = write_netlist(form, params, netlist)
    mos = devices(subcircuits(netlist.read_text()), top)
    print(f"{top}: {len(mos)} MOS devices, netlist {netlist}")

    if args.case:
        result = headroom_run(form_name, top, netlist, mos, args.case, CASES[args.case])
        result["params"] = dataclasses.asdict(params)
        path = BUILD / form_name / args.case / "figures.json"
        path.write_text(json.dumps(result, indent=1) + "\n")
        print(headroom_summary(result))
        print(f"least margin {result['margin_min_v']:.3f} V ({result['margin_device']}, code "
              f"{result['margin_code']}); figures in {path}")
        return 0

    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    unknown = [name for name in corners if name not in CORNERS]
    if unknown or not corners:
        raise StudyError(f"unknown corner {', '.join(unknown)}; known: {', '.join(CORNERS)}")
    codes = [args.code] if args.code is not None else list(CODES)
    results = {}
    for name in corners:
        figures = corner_runs(form_name, top, netlist, mos, name, CORNERS[name], codes, args.code, args.all_codes)
        figures["params"] = dataclasses.asdict(params)
        figures["command"] = " ".join(["python -m bustle.lna.study", *(sys.argv[1:] if argv is None else argv)])
        path = BUILD / form_name / name / "figures.json"
        path.write_text(json.dumps(figures, indent=1) + "\n")
        print(f"{name}: cal_code {figures['cal_code']}, figures in {path}")
        results[name] = figures
    print(summary(results))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        sys.exit(f"study: {error}")
