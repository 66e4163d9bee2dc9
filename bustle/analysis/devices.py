import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bustle.analysis.corners import CORNERS
from bustle.bench.handcheck import HandCheckError, kit, run_deck

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "analysis"

POLARITIES = ("n", "p")
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0)
DENSITIES_UA_UM = (0.8, 1, 1.5, 2, 3, 4, 5, 6, 8, 10, 12, 15, 20, 25, 30, 40, 50, 60, 80, 100, 120)
VDD = 1.2
VDS = 0.6
WIDTH_UM = 10.0
FINGERS = 5
SWEEP_STEP = 0.002
NOISE_HZ = 1e9
FIT_TOLERANCE = 0.02
BOLTZMANN = 1.380649e-23

COLUMNS = ("polarity", "length_um", "id_ua_um", "vgs_v", "gm_id_per_v", "gm_us_um", "gmb_us_um", "gds_us_um",
           "vdsat_v", "cgg_ff_um", "cdd_ff_um", "cgd_ff_um", "ft_ghz", "gamma", "flicker_corner_mhz")
QUANTITIES = COLUMNS[2:]

# PSP103 reports the intrinsic, overlap and junction parts apart
OP_NAMES = ("gm", "gmb", "gds", "vdss", "cgg", "cgd", "cdd", "cgsol", "cgdol", "cjd")


class DeviceBenchError(RuntimeError):
    pass


class DeviceTableError(ValueError):
    pass


def device(polarity):
    return f"sg13_lv_{polarity}mos"


def probe(polarity, name):
    return f"@n.xdut.n{device(polarity)}[{name}]"


def circuit(corner, polarity, length_um):
    section, temperature = f"mos_{CORNERS[corner].process}", CORNERS[corner].temperature
    sign = 1 if polarity == "n" else -1
    source = 0.0 if polarity == "n" else VDD
    return [
        f".lib {kit() / 'models' / 'cornerMOSlv.lib'} {section}",
        f".temp {temperature:g}",
        "",
        "* every source is referred to the device's source, bulk tied to it",
        f"vs s 0 {source:g}",
        f"vd d s {sign * VDS:g}",
        "vg g s 0 ac 1",
        "hsense sense 0 vd 1",
        f"xdut d g s s {device(polarity)} w={WIDTH_UM:g}u l={length_um:g}u ng={FINGERS}",
    ]


def sweep_deck(corner, polarity, length_um):
    sign = 1 if polarity == "n" else -1
    lines = [f"{device(polarity)} gate sweep at {corner}, l {length_um:g} um",
             *circuit(corner, polarity, length_um), "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"dc vg 0 {sign * VDD:g} {sign * SWEEP_STEP:g}",
             "let id = abs(i(vd))",
             "wrdata sweep.txt id",
             ".endc", ".end", ""]
    return "\n".join(lines)


def points_deck(corner, polarity, length_um, gate_volts):
    probes = " ".join(["i(vd)"] + [probe(polarity, name) for name in OP_NAMES])
    lines = [f"{device(polarity)} op, current gain and drain noise at {corner}, l {length_um:g} um",
             *circuit(corner, polarity, length_um), "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set appendwrite",
             f"foreach vgs {' '.join(f'{volts:.6f}' for volts in gate_volts)}",
             "  alter vg dc = $vgs",
             "  op",
             f"  print {probes} >> op.txt",
             "",
             "  * current gain with the drain held by vd",
             "  ac dec 20 1e6 1e12",
             "  let id = i(vd)",
             "  let ig = i(vg)",
             "  wrdata ac.txt id ig",
             "",
             "  * drain noise current into vd, read through hsense at 1 V/A",
             "  noise v(sense) vg dec 10 1e7 1e10",
             "  * noise leaves its totals plot current, and the spectrum is the plot before it",
             "  setplot previous",
             "  wrdata noise.txt onoise_spectrum",
             "end",
             ".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, deck, name):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run_deck(folder, deck, [])
    except HandCheckError as error:
        raise DeviceBenchError(str(error)) from error
    finally:
        for suffix in ("sp", "log"):
            if (folder / f"run.{suffix}").is_file():
                (folder / f"run.{suffix}").replace(folder / f"{name}.{suffix}")


def number(word, where):
    try:
        value = float(word)
    except ValueError as error:
        raise DeviceBenchError(f"{where}: cannot read {word!r}") from error
    if not math.isfinite(value):
        raise DeviceBenchError(f"{where}: {word!r} is not finite")
    return value


def read_blocks(path):
    """Blocks of rows that wrdata appended to one file, each opened by its header line."""
    if not path.is_file():
        raise DeviceBenchError(f"{path} is missing")
    blocks = []
    for count, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if not words[0][0].isdigit() and words[0][0] not in "+-.":
            blocks.append([])
            continue
        if not blocks:
            raise DeviceBenchError(f"{path.name} line {count}: data before a header")
        blocks[-1].append([number(word, f"{path.name} line {count}") for word in words])
    return [np.array(rows) for rows in blocks]


def read_op(path, polarity):
    """One dict of op values a point from the appended print output."""
    if not path.is_file():
        raise DeviceBenchError(f"{path} is missing")
    names = ["i(vd)"] + [probe(polarity, name) for name in OP_NAMES]
    points, current = [], {}
    for count, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[1] != "=" or words[0] not in names:
            raise DeviceBenchError(f"{path.name} line {count}: cannot read {line!r}")
        key = "id" if words[0] == "i(vd)" else words[0].rsplit("[", 1)[1].rstrip("]")
        if key in current:
            points.append(current)
            current = {}
        current[key] = number(words[2], f"{path.name} line {count}")
    points.append(current)
    for point in points:
        if len(point) != len(names):
            raise DeviceBenchError(f"{path.name}: a point lacks {sorted({'id', *OP_NAMES} - set(point))}")
    return points


def gate_voltages(sweep, densities):
    """Signed gate voltages that give each reachable current density, from the dc sweep."""
    volts, current = sweep[:, 0], sweep[:, 1]
    density = current / WIDTH_UM * 1e6
    start = np.argmax(density > 0.05)
    volts, density = volts[start:], density[start:]
    if len(density) < 2 or np.any(np.diff(density) <= 0):
        raise DeviceBenchError("drain current does not rise steadily with the gate voltage")
    reachable = [target for target in densities if density[0] <= target <= density[-1]]
    if not reachable:
        raise DeviceBenchError(f"no density of {densities} lies in {density[0]:.3g} to {density[-1]:.3g} uA/um")
    return [float(np.interp(math.log(target), np.log(density), volts)) for target in reachable]


def unity_crossing(frequency, gain):
    below = np.nonzero(gain < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise DeviceBenchError(f"current gain does not cross 1 between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz")
    high = below[0]
    low = high - 1
    slope = math.log(gain[high] / gain[low]) / math.log(frequency[high] / frequency[low])
    return float(frequency[low] * math.exp(-math.log(gain[low]) / slope))


def loglog(frequency, values, target):
    return float(np.exp(np.interp(math.log(target), np.log(frequency), np.log(values))))


def flicker_fit(frequency, density):
    """White level and 1/f coefficient of a drain noise spectrum.

    Toward fT the induced gate noise reaches the drain through the gate resistance and the spectrum rises
    again, so an f^2 term is fitted along with them (relative error, least squares) up to the larger of fT and NOISE_HZ.
    """
    terms = np.stack([np.ones_like(frequency), 1 / frequency, (frequency / NOISE_HZ) ** 2], axis=1)
    (white, flicker, rise), *_ = np.linalg.lstsq(terms / density[:, None], np.ones_like(frequency), rcond=None)
    misfit = np.max(np.abs(terms @ np.array([white, flicker, rise]) / density - 1))
    if white <= 0 or misfit > FIT_TOLERANCE:
        raise DeviceBenchError(f"drain noise from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz is not white plus "
                               f"1/f and f^2 parts (the fit misses by {100 * misfit:.1f} %)")
    return float(white), float(flicker)


def row(corner, polarity, length_um, gate_volts, op, ac, noise):
    temperature = CORNERS[corner].temperature
    femto, micro = 1e15 / WIDTH_UM, 1e6 / WIDTH_UM
    gm = abs(op["gm"])

    # gain |id/ig| with both currents taken through the sources
    frequency = ac[:, 0]
    drain, gate = ac[:, 1] + 1j * ac[:, 2], ac[:, 3] + 1j * ac[:, 4]
    ft = unity_crossing(frequency, np.abs(drain / gate))

    # drain noise at NOISE_HZ, not lower, because the pmos flicker corner reaches 50 to 170 MHz
    density = noise[:, 1] ** 2
    sid = loglog(noise[:, 0], density, NOISE_HZ)
    span = noise[:, 0] <= max(ft, NOISE_HZ)
    white, flicker = flicker_fit(noise[span, 0], density[span])
    gamma = sid / (4 * BOLTZMANN * (temperature + 273.15) * gm)
    return {
        "polarity": polarity,
        "length_um": length_um,
        "id_ua_um": abs(op["id"]) * micro,
        "vgs_v": abs(gate_volts),
        "gm_id_per_v": gm / abs(op["id"]),
        "gm_us_um": gm * micro,
        "gmb_us_um": abs(op["gmb"]) * micro,
        "gds_us_um": abs(op["gds"]) * micro,
        "vdsat_v": abs(op["vdss"]),
        "cgg_ff_um": (op["cgg"] + op["cgsol"] + op["cgdol"]) * femto,
        "cdd_ff_um": (op["cdd"] + op["cgdol"] + op["cjd"]) * femto,
        "cgd_ff_um": (op["cgd"] + op["cgdol"]) * femto,
        "ft_ghz": ft * 1e-9,
        "gamma": gamma,
        "flicker_corner_mhz": flicker / white * 1e-6,
    }


def simulate(corner, polarity, length_um, folder, densities=DENSITIES_UA_UM):
    """Table rows of one device: a gate sweep places the densities, then op, ac and noise at each."""
    if corner not in CORNERS:
        raise DeviceBenchError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    if polarity not in POLARITIES:
        raise DeviceBenchError(f"unknown polarity {polarity!r}; known: n, p")
    folder = Path(folder)
    for name in ["sweep.txt", "op.txt", "ac.txt", "noise.txt"]:
        (folder / name).unlink(missing_ok=True)

    run(folder, sweep_deck(corner, polarity, length_um), "sweep")
    sweeps = read_blocks(folder / "sweep.txt")
    if len(sweeps) != 1 or sweeps[0].ndim != 2 or sweeps[0].shape[1] < 2:
        raise DeviceBenchError(f"{folder / 'sweep.txt'} holds no single sweep")
    volts = gate_voltages(sweeps[0], densities)

    run(folder, points_deck(corner, polarity, length_um, volts), "points")
    ops = read_op(folder / "op.txt", polarity)
    acs, noises = read_blocks(folder / "ac.txt"), read_blocks(folder / "noise.txt")
    if not len(ops) == len(acs) == len(noises) == len(volts):
        raise DeviceBenchError(f"{folder}: {len(volts)} points asked, {len(ops)} op, {len(acs)} ac and "
                               f"{len(noises)} noise results written")
    return [row(corner, polarity, length_um, *point) for point in zip(volts, ops, acs, noises)]


def metadata(corner):
    section, temperature = f"mos_{CORNERS[corner].process}", CORNERS[corner].temperature
    return [
        f"# corner {corner}: cornerMOSlv.lib section {section}, {temperature:g} C, vdd {VDD:g} V",
        f"# sg13_lv_nmos and sg13_lv_pmos, w {WIDTH_UM:g} um in {FINGERS} fingers, vds {VDS:g} V, vsb 0 V; "
        "vgs_v and vdsat_v are magnitudes",
        "# cgg = cgg + cgsol + cgdol, cdd = cdd + cgdol + cjd, cgd = cgd + cgdol of the PSP103 op output",
        "# ft_ghz: |id/ig| = 1 in an ac run with the drain held by a dc source",
        f"# gamma: drain noise current density at {NOISE_HZ:g} Hz / (4 k T gm) at the corner temperature, "
        "flicker included; flicker_corner_mhz: A / W of a fit W + A / f + B f^2 from 10 MHz to the larger of fT and 1 GHz",
    ]


def write(path, corner, rows):
    lines = metadata(corner) + [",".join(COLUMNS)]
    for entry in rows:
        lines.append(",".join(entry[name] if name == "polarity" else f"{entry[name]:.6g}" for name in COLUMNS))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def generate(folder=FOLDER, corners=tuple(CORNERS), polarities=POLARITIES, lengths=LENGTHS_UM, workers=2):
    """Simulate every device and write one table a corner; returns the paths written."""
    folder = Path(folder)
    jobs = [(corner, polarity, length) for corner in corners for polarity in polarities for length in lengths]

    def work(job):
        corner, polarity, length = job
        return simulate(corner, polarity, length, folder / "runs" / f"{corner}_{polarity}_l{length:g}")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(jobs, pool.map(work, jobs)))
    paths = []
    for corner in corners:
        rows = [entry for job in jobs if job[0] == corner for entry in results[job]]
        path = folder / f"devices_{corner}.csv"
        write(path, corner, rows)
        paths.append(path)
    return paths


@dataclass(frozen=True)
class DeviceTable:
    corner: str
    curves: dict

    def curve(self, polarity, length_um):
        key = (polarity, round(float(length_um), 6))
        if key not in self.curves:
            lengths = sorted(length for pol, length in self.curves if pol == polarity)
            raise DeviceTableError(f"{self.corner}: no {polarity}mos curve at l {length_um} um; "
                                   f"the table holds {lengths}")
        return self.curves[key]

    def at(self, polarity, length_um, current_density_ua_um):
        """Every quantity at a current density, linear in log density between rows."""
        curve = self.curve(polarity, length_um)
        density = curve["id_ua_um"]
        if not (isinstance(current_density_ua_um, (int, float)) and math.isfinite(current_density_ua_um)):
            raise DeviceTableError(f"current density {current_density_ua_um!r} is not a finite number")
        if not density[0] <= current_density_ua_um <= density[-1]:
            raise DeviceTableError(f"{self.corner} {polarity}mos l {length_um} um: {current_density_ua_um} uA/um "
                                   f"lies outside the table's {density[0]:.4g} to {density[-1]:.4g} uA/um")
        place = math.log(current_density_ua_um)
        point = {name: float(np.interp(place, np.log(density), curve[name])) for name in QUANTITIES}
        point["id_ua_um"] = float(current_density_ua_um)
        return point

    def at_gm_id(self, polarity, length_um, gm_id):
        """Every quantity at the current density that gives gm/Id."""
        curve = self.curve(polarity, length_um)
        efficiency = curve["gm_id_per_v"]
        if np.any(np.diff(efficiency) >= 0):
            raise DeviceTableError(f"{self.corner} {polarity}mos l {length_um} um: gm/Id does not fall steadily "
                                   "with current density")
        if not efficiency[-1] <= gm_id <= efficiency[0]:
            raise DeviceTableError(f"{self.corner} {polarity}mos l {length_um} um: gm/Id {gm_id} lies outside "
                                   f"the table's {efficiency[-1]:.4g} to {efficiency[0]:.4g} 1/V")
        place = np.interp(gm_id, efficiency[::-1], np.log(curve["id_ua_um"])[::-1])
        return self.at(polarity, length_um, float(min(max(math.exp(place), curve["id_ua_um"][0]),
                                                         curve["id_ua_um"][-1])))


def load(corner, folder=FOLDER):
    """Read build/analysis/devices_CORNER.csv; any missing or garbled entry fails."""
    if corner not in CORNERS:
        raise DeviceTableError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    path = Path(folder) / f"devices_{corner}.csv"
    if not path.is_file():
        raise DeviceTableError(f"{path} is missing; run python -m bustle.analysis.devices")
    header, rows, named = None, [], None
    for count, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            if line.startswith("# corner "):
                named = line[len("# corner "):].split(":")[0].strip()
            continue
        words = [word.strip() for word in line.split(",")]
        if header is None:
            missing = [name for name in COLUMNS if name not in words]
            if missing:
                raise DeviceTableError(f"{path.name}: no column {', '.join(missing)}")
            header = words
            continue
        if len(words) != len(header):
            raise DeviceTableError(f"{path.name} line {count}: {len(words)} fields under {len(header)} columns")
        entry = dict(zip(header, words))
        if entry["polarity"] not in POLARITIES:
            raise DeviceTableError(f"{path.name} line {count}: polarity {entry['polarity']!r} is not n or p")
        for name in COLUMNS[1:]:
            try:
                value = float(entry[name])
            except ValueError:
                raise DeviceTableError(f"{path.name} line {count}: {name} {entry[name]!r} is not a number") from None
            if not math.isfinite(value):
                raise DeviceTableError(f"{path.name} line {count}: {name} {entry[name]!r} is not finite")
            entry[name] = value
        rows.append(entry)
    if header is None:
        raise DeviceTableError(f"{path.name} has no header line")
    if named != corner:
        raise DeviceTableError(f"{path.name} says corner {named!r}, not {corner!r}")

    curves = {}
    for entry in rows:
        curves.setdefault((entry["polarity"], round(entry["length_um"], 6)), []).append(entry)
    if not curves:
        raise DeviceTableError(f"{path.name} holds no rows")
    table = {}
    for key, entries in curves.items():
        entries.sort(key=lambda entry: entry["id_ua_um"])
        density = np.array([entry["id_ua_um"] for entry in entries])
        if len(density) < 2 or density[0] <= 0 or np.any(np.diff(density) <= 0):
            raise DeviceTableError(f"{path.name}: {key[0]}mos l {key[1]} um needs two or more distinct positive "
                                   "current densities")
        table[key] = {name: np.array([entry[name] for entry in entries]) for name in QUANTITIES}
    return DeviceTable(corner, table)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bustle.analysis.devices")
    parser.add_argument("--out", type=Path, default=FOLDER)
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        paths = generate(arguments.out, tuple(arguments.corners), workers=arguments.workers)
    except DeviceBenchError as error:
        print(f"device bench failed: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    print(f"{time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
