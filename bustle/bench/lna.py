"""Post scripts of the LNA benches: ``python -m bustle.bench.lna sp|trim|op|noise|im3 [FOLDER]`` reads what the deck
wrote in FOLDER (default $SIGNOFF_DIR) and prints the figures. ``python -m bustle.bench.lna probes`` writes the op
bench's device probes from the LNA's schematic netlist."""

import math
import os
import sys
import warnings
from pathlib import Path

import numpy as np

from bustle.bench.calibrate import CalibrationError, read_table
from bustle.bench.models import logical_lines

CODES = range(8)
RS = 50.0

# bands (Hz)
FREQ = 1e9
PEAK_BAND = (0.2e9, 1e9)
S11_BAND = (0.2e9, 2e9)
SWEEP = (0.1e9, 10e9)

BOLTZMANN = 1.380649e-23
T0 = 290.0
RL = 50.0

# two-tone record; the step is 1/32 of a 1 GHz period and the window two periods of the 10 MHz grid, after 500 ns
# in which the bias filters (0.2 to 0.4 us) settle from the tones' start
TONES = (990e6, 1010e6)
STEP = 1 / 32e9
SETTLE = 500e-9
PERIODS = 2
FLOOR_MARGIN_DB = 10.0

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
OFF_CURRENT = 1e-7


class LnaBenchError(RuntimeError):
    pass


# s-parameters

def read_touchstone(path):
    """Frequencies (Hz) and S matrices of a 2-port Touchstone file with a 50 ohm reference, read by scikit-rf."""
    import skrf

    path = Path(path)
    if not path.is_file():
        raise LnaBenchError(f"no S-parameter file {path}")
    lines = [line.split("!", 1)[0].strip() for line in path.read_text().splitlines()]
    if not any(line.startswith("#") for line in lines):
        raise LnaBenchError(f"{path.name} has no option line")

    # scikit-rf reads the numbers as one stream, so a short line would shift every later value unseen
    rows = [line.split() for line in lines if line and not line.startswith("#")]
    for row in rows:
        if len(row) != 9:
            raise LnaBenchError(f"{path.name}: a line of {len(row)} numbers, expected 9 for a 2-port")
    try:
        first = [float(row[0]) for row in rows]
    except ValueError as error:
        raise LnaBenchError(f"{path.name}: cannot read a frequency ({error})") from error
    if any(later <= earlier for earlier, later in zip(first, first[1:])):
        raise LnaBenchError(f"{path.name}: frequencies do not rise")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise LnaBenchError(f"{path.name}: cannot read it ({error})") from error
    if network.nports != 2:
        raise LnaBenchError(f"{path.name} holds {network.nports} ports, expected 2")
    if not np.allclose(network.z0, RS):
        raise LnaBenchError(f"{path.name}: reference {network.z0.flat[0].real:g} ohm, expected {RS:g}")
    freq, s = np.asarray(network.f, float), np.asarray(network.s, complex)
    if len(freq) < 2:
        raise LnaBenchError(f"{path.name} holds {len(freq)} frequency points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s))):
        raise LnaBenchError(f"{path.name} holds a value that is not finite")
    if np.any(np.diff(freq) <= 0):
        raise LnaBenchError(f"{path.name}: frequencies do not rise")
    return freq, s


def db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def at(freq, values, target):
    """Value at target, linear in log frequency between the neighbouring points."""
    if not freq[0] * (1 - 1e-9) <= target <= freq[-1] * (1 + 1e-9):
        raise LnaBenchError(f"{target / 1e9:g} GHz lies outside the sweep {freq[0] / 1e9:g} to "
                            f"{freq[-1] / 1e9:g} GHz")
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
        raise LnaBenchError(f"sweep {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz does not cover 0.1 to 10 GHz")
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


def worst_stability(by_code):
    """(K, code, GHz) of the least K over every code; on equal K the lower code."""
    if not by_code:
        raise LnaBenchError("no code to judge stability on")
    code = min(sorted(by_code), key=lambda key: by_code[key]["k_min"])
    return by_code[code]["k_min"], code, by_code[code]["k_min_ghz"]


# files the decks write

def read_code(folder):
    path = Path(folder) / "cal_code.txt"
    if not path.is_file():
        raise LnaBenchError(f"no cal_code.txt in {folder}")
    text = path.read_text().split()
    try:
        value = float(text[0]) if len(text) == 1 else math.nan
    except ValueError:
        value = math.nan
    if value not in CODES:
        raise LnaBenchError(f"cal_code.txt holds {' '.join(text)!r}, not a code from 0 to 7")
    return int(value)


def read_gains(folder):
    path = Path(folder) / "gains.txt"
    if not path.is_file():
        raise LnaBenchError(f"no gains.txt in {folder}")
    try:
        return read_table(path.read_text())
    except CalibrationError as error:
        raise LnaBenchError(f"gains.txt: {error}") from error


def read_lines(path):
    """(name, value) of each 'name = number' line that ngspice's print writes for one point."""
    path = Path(path)
    if not path.is_file():
        raise LnaBenchError(f"no {path.name} in {path.parent}")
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
            raise LnaBenchError(f"{path.name} line {number}: cannot read {line!r}")
        if not math.isfinite(value):
            raise LnaBenchError(f"{path.name} line {number}: {line!r} is not finite")
        pairs.append((name.strip().lower(), value))
    if not pairs:
        raise LnaBenchError(f"{path.name} is empty")
    return pairs


def read_values(path):
    """The lines of read_lines as a dict; a name given twice fails."""
    values = {}
    for name, value in read_lines(path):
        if name in values:
            raise LnaBenchError(f"{Path(path).name} holds {name} twice")
        values[name] = value
    return values


# trim steps

def trim_figures(gains):
    """Gain of every code and the least and greatest step between neighbouring codes (dB)."""
    missing = [code for code in CODES if code not in gains]
    if missing:
        raise LnaBenchError(f"no gain for code {missing[0]}")
    steps = [gains[code + 1] - gains[code] for code in CODES[:-1]]
    figures = {f"gain_code{code}_db": gains[code] for code in CODES}
    figures["step_min_db"] = min(steps)
    figures["step_max_db"] = max(steps)
    return figures


# netlist devices and operating point

def subcircuits(text, parameters=False):
    """Ports and instances (name, nets, reference) of every subcircuit of a netlist; with ``parameters`` each
    instance also carries its sorted key=value words, and its nets as a tuple."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            plain = [word for word in words if "=" not in word]
            if parameters:
                cells[current][1].append((plain[0].lower(), tuple(plain[1:-1]), plain[-1],
                                          tuple(sorted(word for word in words if "=" in word))))
            else:
                cells[current][1].append((plain[0].lower(), plain[1:-1], plain[-1]))
    return cells


def devices(cells, top, instance="xdut"):
    """Every kit MOS below top, with its probe prefix and the bench node of each terminal."""
    found = []

    def walk(cell, path, nets):
        ports, instances = cells[cell]
        for name, connections, reference in instances:
            resolved = [nets.get(net, f"{path}.{net}") for net in connections]
            if reference in MOS_MODELS:
                if len(resolved) != 4:
                    raise LnaBenchError(f"{path}.{name}: {len(resolved)} terminals on {reference}")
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
                    raise LnaBenchError(f"{path}.{name}: {len(resolved)} nets on {reference} of "
                                        f"{len(inner_ports)} ports")
                walk(reference, f"{path}.{name}", dict(zip(inner_ports, resolved)))

    if top not in cells:
        raise LnaBenchError(f"netlist has no subcircuit {top}")
    walk(top, instance, {port: port for port in cells[top][0]})
    if not found:
        raise LnaBenchError(f"{top} holds no kit MOS device")
    return found


def probes(mos):
    lines = [".save all"]
    for device in mos:
        lines += [f".save {device['probe']}[{quantity}]" for quantity in ("ids", "vdss")]
    return "\n".join(lines) + "\n"


def node_voltage(values, node):
    key = node.lower()
    if key == "0":
        return 0.0
    if key not in values:
        raise LnaBenchError(f"op lacks the voltage of {node}")
    return values[key]


def op_figures(values, mos):
    """Supply current and the least VDS - VDS,sat over the conducting devices, the trim switches apart."""
    current = values.get("i(vdd)", values.get("vdd#branch"))
    if current is None:
        raise LnaBenchError("op lacks the supply current")
    rails = {"n": "vdd", "p": "vss"}
    conducting, switches, off = [], [], 0
    for device in mos:
        keys = [f"{device['probe']}[{quantity}]".lower() for quantity in ("ids", "vdss")]
        missing = [key for key in keys if key not in values]
        if missing:
            raise LnaBenchError(f"op lacks {missing[0]}")
        ids, vdss = (values[key] for key in keys)
        if abs(ids) < OFF_CURRENT:
            off += 1
            continue
        nodes = device["nodes"]
        sign = 1 if device["polarity"] == "n" else -1
        vds = sign * (node_voltage(values, nodes["d"]) - node_voltage(values, nodes["s"]))
        entry = {"device": device["name"], "vds": vds, "vdsat": abs(vdss), "margin": vds - abs(vdss)}

        # trim and fixed-leg switches work in triode by design
        gate = device["local_gate"]
        if device["cell"].startswith("trimmirror") and (gate.startswith("trim") or gate == rails[device["polarity"]]):
            switches.append(entry)
        else:
            conducting.append(entry)
    if not conducting:
        raise LnaBenchError("no conducting device outside the switches")
    least = min(conducting, key=lambda entry: (entry["margin"], entry["device"]))
    figures = {
        "idd_ma": -1e3 * current,
        "margin_min_mv": 1e3 * least["margin"],
        "margin_device": least["device"],
        "devices_on": len(conducting),
        "devices_off": off,
    }
    if switches:
        switch = min(switches, key=lambda entry: (entry["margin"], entry["device"]))
        figures["switch_margin_min_mv"] = 1e3 * switch["margin"]
        figures["switch_device"] = switch["device"]
    return figures


# noise

def noise_figure(output_noise, gain, temperature=T0, resistance=RS):
    """NF (dB) from the output noise density (V^2/Hz) of everything but the source and the gain from its EMF."""
    if not (math.isfinite(output_noise) and output_noise >= 0):
        raise LnaBenchError(f"output noise {output_noise} V^2/Hz is not a density")
    if not (math.isfinite(abs(gain)) and abs(gain) > 0):
        raise LnaBenchError(f"gain {gain} is not usable")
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
            raise LnaBenchError(f"gain.txt lacks {key}")
    for key in ("onoise_spectrum", "inoise_spectrum"):
        if key not in spectrum:
            raise LnaBenchError(f"noise_spectrum.txt lacks {key}")
    gain = complex(gain_values["gain_re"], gain_values["gain_im"])
    output = spectrum["onoise_spectrum"] ** 2

    # the noise run's own gain must agree with the ac run's
    if spectrum["inoise_spectrum"] <= 0:
        raise LnaBenchError("input-referred noise is not positive")
    noise_gain = spectrum["onoise_spectrum"] / spectrum["inoise_spectrum"]
    if abs(noise_gain / abs(gain) - 1) > 0.01:
        raise LnaBenchError(f"noise gain {noise_gain:.4g} and ac gain {abs(gain):.4g} disagree")

    shares = device_shares(pairs)
    total = sum(shares.values())
    if shares and abs(total / output - 1) > 0.02:
        raise LnaBenchError(f"device shares sum to {total:.4g} V^2/Hz against {output:.4g}")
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
        raise LnaBenchError(f"no {path.name} in {path.parent}")
    lines = path.read_text().splitlines()
    if not lines:
        raise LnaBenchError(f"{path.name} is empty")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise LnaBenchError(f"{path.name}: {error}") from error
    if table.ndim != 2 or table.shape[1] != 4 or len(table) < 2:
        raise LnaBenchError(f"{path.name}: expected time and three voltages a row")
    if not np.all(np.isfinite(table)):
        raise LnaBenchError(f"{path.name} holds a value that is not finite")
    return table.T


def grid(tones):
    """Largest frequency of which both tones are multiples (Hz)."""
    return float(math.gcd(*(round(tone) for tone in tones)))


def window(time, settle=SETTLE, periods=PERIODS, tones=TONES):
    """Slice of a uniform record holding exactly periods periods of the tones' common grid after settle."""
    # the record's times carry 8 significant digits, so a long record's steps differ by up to 1e-7 of its end time
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.any(np.abs(np.diff(time) - step) > 1e-6 * step + 1e-7 * np.max(np.abs(time))):
        raise LnaBenchError("record is not on one fixed step")
    length = periods / grid(tones)
    start = settle / step
    count = length / step
    if periods < 2 or abs(start - round(start)) > 1e-6 or abs(count - round(count)) > 1e-6:
        raise LnaBenchError(f"window of {periods} periods of {grid(tones) / 1e6:g} MHz from {settle * 1e9:g} ns is "
                            f"not coherent with the {step * 1e12:g} ps step")
    for tone in tones:
        cycles = tone * length
        if abs(cycles - round(cycles)) > 1e-6:
            raise LnaBenchError(f"{tone / 1e6:g} MHz is not coherent with the {length * 1e9:g} ns window")
    start, count = round(start), round(count)
    if start + count > len(time):
        raise LnaBenchError(f"record ends at {time[-1] * 1e9:g} ns, before the window does")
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
        raise LnaBenchError("no free bin for the noise floor")
    floor = dbm(float(np.median(np.abs(v_out[free]) ** 2)) / (2 * rl))

    sides = {}
    for tone, product in products.items():
        pin = dbm(0.5 * float(np.real(v_port[bin_of(tone)] * np.conj(current[bin_of(tone)]))))
        if not math.isfinite(pin):
            raise LnaBenchError(f"no power enters the input at {tone / 1e6:g} MHz")
        fundamental = dbm(abs(v_out[bin_of(tone)]) ** 2 / (2 * rl))
        im3 = dbm(abs(v_out[bin_of(product)]) ** 2 / (2 * rl))
        if im3 < floor + FLOOR_MARGIN_DB:
            raise LnaBenchError(f"IM3 at {product / 1e6:g} MHz is {im3:.1f} dBm, within {FLOOR_MARGIN_DB:g} dB of "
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


# post scripts

def number(value):
    return f"{value:.6g}"


def post_sp(folder):
    code = read_code(folder)
    by_code = {key: s_figures(*read_touchstone(Path(folder) / f"sp_code{key}.s2p")) for key in CODES}
    figures = by_code[code]
    if figures["bw_3db_ghz"] is None:
        raise LnaBenchError(f"S21 at code {code} never falls 3 dB below its peak up to 10 GHz")
    k_min, k_code, k_ghz = worst_stability(by_code)
    lines = [f"{name} = {number(figures[name])}" for name in ("s21_1g_db", "bw_3db_ghz", "s11_max_db", "s22_1g_db")]
    lines += [f"k_min = {number(k_min)}", f"k_min_code = {k_code}",
              f"least Rollett factor at code {k_code}, {k_ghz:.3g} GHz"]
    for key in CODES:
        each = by_code[key]
        lines.append(f"code {key}: S21 {each['s21_1g_db']:.3f} dB, S11 worst {each['s11_max_db']:.2f} dB, "
                     f"K {each['k_min']:.3g}")
    return lines


def post_trim(folder):
    figures = trim_figures(read_gains(folder))
    return [f"{name} = {number(value)}" for name, value in figures.items()]


def top_devices(folder):
    from bustle.params.lna import LNA

    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise LnaBenchError(f"no cells.spice in {folder}")
    return devices(subcircuits(path.read_text()), LNA.name)


def post_op(folder):
    folder = Path(folder)
    code = read_code(folder)
    mos = top_devices(folder)
    by_code = {key: op_figures(read_values(folder / f"op_code{key}.txt"), mos) for key in CODES}
    lines = [f"idd_ma = {number(by_code[code]['idd_ma'])}", f"idd_ma = {number(by_code[7]['idd_ma'])}",
             f"supply current {by_code[code]['idd_ma']:.3f} mA at the calibrated code {code}, "
             f"{by_code[7]['idd_ma']:.3f} mA at code 7"]
    worst = min(CODES, key=lambda key: (by_code[key]["margin_min_mv"], key))
    lines.append(f"margin_min_mv = {number(by_code[worst]['margin_min_mv'])}")
    for key in CODES:
        each = by_code[key]
        lines.append(f"code {key}: {each['margin_min_mv']:.1f} mV over VDS,sat at {each['margin_device']}, "
                     f"{each['devices_on']} devices on, {each['devices_off']} off")
    return lines


def post_noise(folder):
    folder = Path(folder)
    code = read_code(folder)
    result = noise_results(folder)
    source = result["source_noise_v2_hz"]
    lines = [f"nf_1g_db = {number(result['nf_1g_db'])}",
             f"noise figure at code {code}, S21 {result['gain_1g_db'] + 20 * math.log10(2):.3f} dB"]
    for name, value in noise_budget(result["shares_v2_hz"]).items():
        lines.append(f"share of F - 1: {name} {value / source:.4f}")
    return lines


def post_im3(folder):
    folder = Path(folder)
    code = read_code(folder)
    result = two_tone(*read_record(folder / "im3.txt"))
    lines = [f"{name} = {number(result[name])}" for name in ("iip3_dbm", "im3_dbc", "pin_dbm")]
    lines.append(f"at code {code} the product at {result['worst_product_mhz']:g} MHz sets the figure; "
                 f"floor {result['floor_dbm']:.1f} dBm")
    for tone, side in result["sides"].items():
        lines.append(f"tone {tone} MHz: input {side['pin_dbm']:.2f} dBm, IM3 {side['im3_dbc']:.2f} dBc, "
                     f"IIP3 {side['iip3_dbm']:.2f} dBm")
    return lines


POSTS = {"sp": post_sp, "trim": post_trim, "op": post_op, "noise": post_noise, "im3": post_im3}
PROBES = Path(__file__).resolve().parents[2] / "benches" / "lna_op_probes.inc"


def probe_file(netlist):
    """The op bench's save lines for every MOS of the LNA's schematic netlist."""
    from bustle.params.lna import LNA

    text = Path(netlist).read_text()
    head = (f"* generated by python -m bustle.bench.lna probes from the schematic netlist of {LNA.name}; "
            "rerun it after a change of the cell\n")
    return head + probes(devices(subcircuits(text), LNA.name))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["probes"]:
        from bustle.params.lna import LNA

        netlist = argv[1] if len(argv) > 1 else f"build/netlist/{LNA.name}.spice"
        PROBES.write_text(probe_file(netlist))
        print(PROBES)
        return 0
    if not argv or argv[0] not in POSTS or len(argv) > 2:
        print(f"usage: python -m bustle.bench.lna {'|'.join(POSTS)} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("lna: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = POSTS[argv[0]](folder)
    except LnaBenchError as error:
        print(f"lna {argv[0]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
