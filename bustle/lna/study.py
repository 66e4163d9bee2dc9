"""Schematic study benches for the LNA forms.

Run as ``python -m bustle.lna.study bustle.lna.plain --corners tt,ss_hot,ff_cold``. MODULE is a dotted module
path or a ``.py`` file exposing ``PARAMS`` and ``generator(params)``. The figures go to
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
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import hdl21 as h
import ihp_hdl21
import numpy as np

from bustle.analysis.corners import CASES, CORNERS
from bustle.bench.handcheck import HandCheckError, kit, run_deck

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
BUILD = ROOT / "build" / "lna_study"
WORKERS = 2

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0
RL = 50.0
TARGET_DB = 11.5
CODES = range(8)
PORTS = ["rfin", "rfout", "iref", "trim0", "trim1", "trim2", "vdd", "vss"]


# bands (Hz)
FREQ = 1e9
PEAK_BAND = (0.2e9, 1e9)
S11_BAND = (0.2e9, 2e9)
SWEEP = (0.1e9, 10e9)

# two-tone record; the step is 1/64 of a 1 GHz period and the window two periods of the 10 MHz grid
TONES = (990e6, 1010e6)
STEP = 1 / 64e9
SETTLE = 100e-9
PERIODS = 2
FLOOR_MARGIN_DB = 10.0

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
OFF_CURRENT = 1e-7


class StudyError(RuntimeError):
    pass


# form loading and netlisting

def load_form(name):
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


def subcircuits(text):
    """Ports and instances (name, nets, reference) of every subcircuit of a netlist."""
    cells, current, lines = {}, None, []
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+" and lines:
            lines[-1] += words[1:]
        else:
            lines.append(words)
    for words in lines:
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            plain = [word for word in words if "=" not in word]
            cells[current][1].append((plain[0].lower(), plain[1:-1], plain[-1]))
    return cells


def devices(cells, top):
    """Every kit MOS below top, with its probe prefix and the bench node of each terminal."""
    found = []

    def walk(cell, path, nets):
        ports, instances = cells[cell]
        for name, connections, reference in instances:
            resolved = [nets.get(net, f"{path}.{net}") for net in connections]
            if reference in MOS_MODELS:
                if len(resolved) != 4:
                    raise StudyError(f"{path}.{name}: {len(resolved)} terminals on {reference}")
                found.append({
                    "name": f"{path}.{name}",
                    "cell": cell,
                    "local_gate": connections[1],
                    "polarity": MOS_MODELS[reference],
                    "probe": f"@n.{path}.{name}.n{reference}",
                    "nodes": dict(zip("dgsb", resolved)),
                })
            elif reference in cells:
                inner_ports = cells[reference][0]
                if len(inner_ports) != len(resolved):
                    raise StudyError(f"{path}.{name}: {len(resolved)} nets on {reference} of {len(inner_ports)} ports")
                walk(reference, f"{path}.{name}", dict(zip(inner_ports, resolved)))

    if top not in cells:
        raise StudyError(f"netlist has no subcircuit {top}")
    walk(top, "xdut", {port: port for port in cells[top][0]})
    if not found:
        raise StudyError(f"{top} holds no kit MOS device")
    return found


def probes(mos):
    lines = [".save all"]
    for device in mos:
        lines += [f".save {device['probe']}[{quantity}]" for quantity in ("ids", "vdss")]
    return "\n".join(lines) + "\n"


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

def read_touchstone(path):
    """Frequencies (Hz) and S matrices of a 2-port file in RI, MA or DB format."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no S-parameter file {path}")
    scale = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
    unit, form, rows = None, None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            words = line[1:].lower().split()
            if "s" not in words or "r" not in words:
                raise StudyError(f"{path.name} line {number}: option line {line!r} is not S with a reference")
            unit = next((scale[word] for word in words if word in scale), 1e9)
            form = next((word for word in words if word in ("ri", "ma", "db")), "ma")
            reference = float(words[words.index("r") + 1])
            if reference != RS:
                raise StudyError(f"{path.name}: reference {reference} ohm, expected {RS}")
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError as error:
            raise StudyError(f"{path.name} line {number}: cannot read {line!r}") from error
        if len(values) != 9:
            raise StudyError(f"{path.name} line {number}: {len(values)} numbers, expected 9")
        rows.append(values)
    if form is None:
        raise StudyError(f"{path.name} has no option line")
    if len(rows) < 2:
        raise StudyError(f"{path.name} holds {len(rows)} frequency points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise StudyError(f"{path.name} holds a value that is not finite")
    freq = table[:, 0] * unit
    if np.any(np.diff(freq) <= 0):
        raise StudyError(f"{path.name}: frequencies do not rise")
    first, second = table[:, 1::2], table[:, 2::2]
    if form == "ri":
        values = first + 1j * second
    elif form == "ma":
        values = first * np.exp(1j * np.radians(second))
    else:
        values = 10 ** (first / 20) * np.exp(1j * np.radians(second))

    # 2-port data lines are ordered S11 S21 S12 S22
    s = np.empty((len(freq), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = values.T
    return freq, s


def db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def at(freq, values, target):
    """Value at target, linear in log frequency between the neighbouring points."""
    if not freq[0] * (1 - 1e-9) <= target <= freq[-1] * (1 + 1e-9):
        raise StudyError(f"{target / 1e9:g} GHz lies outside the sweep {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz")
    return np.interp(np.log(target), np.log(freq), values.real) + 1j * np.interp(np.log(target), np.log(freq),
                                                                                   values.imag)


def band(freq, values, low, high):
    """Values inside [low, high], including both edges by interpolation."""
    inside = (freq > low) & (freq < high)
    return np.concatenate([[at(freq, values, low)], values[inside], [at(freq, values, high)]])


def rollett(s):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    product = np.abs(s12 * s21)
    with np.errstate(divide="ignore"):
        k = np.where(product > 0, (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2)
                     / (2 * np.where(product > 0, product, 1)), np.inf)
    b1 = 1 + np.abs(s11) ** 2 - np.abs(s22) ** 2 - np.abs(delta) ** 2
    return k, b1


def bandwidth(freq, gain_db):
    """First frequency above 1 GHz at which the gain falls 3 dB below its peak from 0.2 to 1 GHz (inf if never)."""
    peak = band(freq, gain_db.astype(complex), *PEAK_BAND).real.max()
    edge = peak - 3.0
    above = np.flatnonzero(freq >= FREQ * (1 - 1e-9))
    for index in above:
        if gain_db[index] < edge:
            if index == 0:
                return float(freq[0])
            low, high = freq[index - 1], freq[index]
            fraction = (gain_db[index - 1] - edge) / (gain_db[index - 1] - gain_db[index])
            return float(math.exp(math.log(low) + fraction * (math.log(high) - math.log(low))))
    return math.inf


def s_figures(freq, s):
    if freq[0] > SWEEP[0] * (1 + 1e-6) or freq[-1] < SWEEP[1] * (1 - 1e-6):
        raise StudyError(f"sweep {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz does not cover 0.1 to 10 GHz")
    k, b1 = rollett(s)
    stable = np.where(b1 > 0, k, 0.0)
    worst = int(np.argmin(stable))
    bw = bandwidth(freq, db(s[:, 1, 0]))
    return {
        "s21_1g_db": float(db(at(freq, s[:, 1, 0], FREQ))),
        "bw_3db_ghz": None if math.isinf(bw) else bw / 1e9,
        "s11_max_db": float(db(band(freq, s[:, 0, 0], *S11_BAND)).max()),
        "s22_1g_db": float(db(at(freq, s[:, 1, 1], FREQ))),
        "k_min": float(stable[worst]),
        "k_min_ghz": float(freq[worst] / 1e9),
    }


def calibrate(gains):
    """Code whose gain is nearest the target; a tie goes to the lower code."""
    if not gains:
        raise StudyError("no gain to calibrate on")
    return min(sorted(gains), key=lambda code: abs(gains[code] - TARGET_DB))


# noise

def read_lines(path):
    """(name, value) of each 'name = number' line that ngspice's print writes for one point."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no {path.name} in {path.parent}")
    pairs = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, separator, text = line.rpartition(" = ")
        try:
            value = float(text.strip().rstrip(","))
        except ValueError:
            separator = ""
        if not separator or not name.strip():
            raise StudyError(f"{path.name} line {number}: cannot read {line!r}")
        if not math.isfinite(value):
            raise StudyError(f"{path.name} line {number}: {line!r} is not finite")
        pairs.append((name.strip().lower(), value))
    if not pairs:
        raise StudyError(f"{path.name} is empty")
    return pairs


def read_values(path):
    values = {}
    for name, value in read_lines(path):
        if name in values:
            raise StudyError(f"{Path(path).name} holds {name} twice")
        values[name] = value
    return values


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
    def voltage(node):
        key = "0" if node == "0" else node.lower()
        if key == "0":
            return 0.0
        if key not in values:
            raise StudyError(f"op lacks the voltage of {node}")
        return values[key]

    current = values.get("i(vdd)", values.get("vdd#branch"))
    if current is None:
        raise StudyError("op lacks the supply current")
    rails = {"n": "vdd", "p": "vss"}
    devices_out, switches, off = [], [], 0
    for device in mos:
        keys = [f"{device['probe']}[{quantity}]".lower() for quantity in ("ids", "vdss")]
        missing = [key for key in keys if key not in values]
        if missing:
            raise StudyError(f"op lacks {missing[0]}")
        ids, vdss = (values[key] for key in keys)
        if abs(ids) < OFF_CURRENT:
            off += 1
            continue
        nodes = device["nodes"]
        sign = 1 if device["polarity"] == "n" else -1
        vds = sign * (voltage(nodes["d"]) - voltage(nodes["s"]))
        entry = {"device": device["name"], "vds": vds, "vdsat": abs(vdss), "margin": vds - abs(vdss)}

        # trim switches and fixed-leg switches sit in triode by design
        gate = device["local_gate"]
        if device["cell"].startswith("trimmirror") and (gate.startswith("trim") or gate == rails[device["polarity"]]):
            switches.append(entry)
        else:
            devices_out.append(entry)
    if not devices_out:
        raise StudyError("no conducting device outside the switches")
    least = min(devices_out, key=lambda entry: entry["margin"])
    figures = {
        "idd_ma": -1e3 * current,
        "margin_min_v": least["margin"],
        "margin_device": least["device"],
        "v_rfin": voltage("rfin"),
        "v_x": voltage("xdut.x"),
        "v_rfout": voltage("rfout"),
        "devices_on": len(devices_out),
        "devices_off": off,
    }
    if switches:
        worst_switch = min(switches, key=lambda entry: entry["margin"])
        figures["switch_margin_min_v"] = worst_switch["margin"]
        figures["switch_device"] = worst_switch["device"]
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
