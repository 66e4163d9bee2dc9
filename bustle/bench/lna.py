"""Post scripts of the LNA benches: ``python -m bustle.bench.lna sp|trim|op [FOLDER]`` reads what the deck wrote in
FOLDER (default $SIGNOFF_DIR) and prints the figures. ``python -m bustle.bench.lna probes`` writes the op bench's
device probes from the LNA's schematic netlist."""

import math
import os
import sys
import warnings
from pathlib import Path

import numpy as np

from bustle.bench.calibrate import CalibrationError, pick, read_table

CODES = range(8)
RS = 50.0

# bands (Hz)
FREQ = 1e9
PEAK_BAND = (0.2e9, 1e9)
S11_BAND = (0.2e9, 2e9)
SWEEP = (0.1e9, 10e9)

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


POSTS = {"sp": post_sp, "trim": post_trim, "op": post_op}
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
