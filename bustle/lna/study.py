"""Schematic study benches for the LNA forms.

Run as ``python -m bustle.lna.study bustle.lna.plain --corners tt,ss_hot,ff_cold``. MODULE is a dotted module
path or a ``.py`` file exposing ``PARAMS`` and ``generator(params)``, or the name of a registered LNA block. The
figures go to ``build/lna_study/FORM/CORNER/figures.json`` with one run folder a bench beside them. ``--case headroom`` runs
the operating point at every code at ss, -40 C and 1.14 V. ``--code N`` skips the calibration and
``--all-codes`` measures noise and IM3 at every code as well. ``--params m1_w=2`` overrides fields of the
form's parameter set and writes to its own folder.
"""

import argparse
import dataclasses
import importlib
import importlib.util
import json
import re
import sys
import types
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import hdl21 as h
import ihp_hdl21

from bustle.analysis.corners import CASES, CORNERS
from bustle.bench.calibrate import CalibrationError, pick
from bustle.bench.handcheck import HandCheckError, kit, run_deck
from bustle.bench.lna import (CODES, PERIODS, TONES, LnaBenchError, devices, grid, noise_budget,
                              noise_results, node_voltage, op_figures, probes, read_record, read_touchstone,
                              read_values, s_figures, subcircuits, two_tone)
from bustle.params.lna import BLOCKS

# one error for the study and the benches' post-processing it shares
StudyError = LnaBenchError

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
BUILD = ROOT / "build" / "lna_study"
WORKERS = 2

# the study's two-tone record: a step of 1/64 of a 1 GHz period and 100 ns to settle, which reads IIP3 about 0.5 dB
# high because the bias filters are still moving; the LNA's own bench waits 500 ns
STEP = 1 / 64e9
SETTLE = 100e-9

PORTS = ["rfin", "rfout", "iref", "trim0", "trim1", "trim2", "vdd", "vss"]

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
        im3[each] = two_tone(*read_record(done[("im3", each)] / "im3.txt"), settle=SETTLE)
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
