import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from bustle.bench.handcheck import kit, ratio, table
from bustle.params import PAIR_N, PAIR_P

PAIRS = {"n": PAIR_N, "p": PAIR_P}
PARAMETERS = ["delvto", "factuo", "dw", "dl"]
ROW = "pair_offset"
PAIR_FIGURES = ["offset_mv", "gm_us", "id_ua", "offset_p_mv", "gm_p_us", "id_p_ua"]
SAMPLES = 30

# estimate over sample sigma; 30 samples pin a sigma to about 13 %, and a lost sqrt(2) must fall outside
BAND = (0.75, 1.33)

# the schematic holds two-finger devices, and the extracted netlist one device a finger
FINGERS_PER_DEVICE = {"schematic": 2, "layout": 1}

# instance parameters of the kit's mismatch subcircuits, as the estimate models them
APPLIED = {
    "delvto": "0,{prefix}_delvto_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1)",
    "factuo": "1,{prefix}_factuo_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1)",
    "w": "w,{prefix}_dw_mm,(mm_ok!=1?0:1)",
    "l": "l,{prefix}_dl_mm,(mm_ok!=1?0:1)",
}


class PelgromError(RuntimeError):
    pass


def prefix(polarity):
    return f"sg13g2_lv_{polarity}mos"


def read_text(path):
    if not Path(path).is_file():
        raise PelgromError(f"{path} is missing")
    return Path(path).read_text()


def read_parameters(text):
    """Mismatch parameters of both lv devices, from '.param NAME = VALUE' lines."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = re.fullmatch(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*", line, re.IGNORECASE)
        if match is None:
            raise PelgromError(f"mismatch parameters line {number}: cannot read {line!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError as error:
            raise PelgromError(f"mismatch parameters line {number}: cannot read {line!r}") from error
        if not math.isfinite(value) or value <= 0:
            raise PelgromError(f"mismatch parameters line {number}: {name} = {text_value} is not a positive number")
        if name in values:
            raise PelgromError(f"mismatch parameters line {number}: {name} given twice")
        values[name] = value
    wanted = [f"{prefix(polarity)}_{parameter}_mm" for polarity in PAIRS for parameter in PARAMETERS]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise PelgromError(f"mismatch parameters lack {', '.join(missing)}")
    return {name: values[name] for name in wanted}


def check_applied(text, polarity):
    """Fail unless every agauss of the kit's device applies a parameter as the estimate models it."""
    device = f"sg13_lv_{polarity}mos"
    block = re.search(rf"^\.subckt\s+{device}\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if block is None:
        raise PelgromError(f"mismatch models lack the subcircuit {device}")
    found = re.findall(r"(\w+)\s*=\s*'agauss\(([^']*)\)'", block.group(1))
    for name, arguments in found:
        if name not in APPLIED or "".join(arguments.split()) != APPLIED[name].format(prefix=prefix(polarity)):
            raise PelgromError(f"{device} sets {name} = agauss({arguments}), which the estimate does not model")
    missing = sorted(set(APPLIED) - {name for name, _ in found})
    if missing:
        raise PelgromError(f"{device} draws no {', '.join(missing)} from agauss")


def estimate(params, parameters, id_over_gm, fingers_per_device):
    """Threshold and current-factor terms of the pair's offset sigma (V).

    Every device draws its own delvto, factuo, w and l, and a side's devices share one gate and drain,
    so the side's shift is the mean over its devices and the offset is the difference of two sides.
    """
    name = prefix(params.polarity)
    width = params.finger_w * fingers_per_device * 1e-6
    length = params.l * 1e-6
    area = width * length * 1e12
    devices = params.fingers / fingers_per_device
    threshold = parameters[f"{name}_delvto_mm"] / math.sqrt(area)
    factor = math.sqrt((parameters[f"{name}_factuo_mm"] / math.sqrt(area)) ** 2
                       + (parameters[f"{name}_dw_mm"] / width) ** 2
                       + (parameters[f"{name}_dl_mm"] / length) ** 2)
    scale = math.sqrt(2 / devices)
    return scale * threshold, scale * factor * id_over_gm


def read_values(text, row_name=ROW, unit="mV"):
    """Corner, sample count, netlist and the mean -+ 3 sigma of a statistic row from signoff's values.csv."""
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise PelgromError("values.csv lacks its header 'row,where,value,unit,netlist'")
    found = [row for row in rows[1:] if row and row[0] == row_name]
    if len(found) != 2:
        raise PelgromError(f"values.csv holds {len(found)} values of {row_name}, not its mean -+ 3 sigma")
    bounds, places = [], set()
    for row in found:
        if len(row) != 5:
            raise PelgromError(f"values.csv: cannot read {','.join(row)!r}")
        match = re.fullmatch(r"(\w+), 3sigma of (\d+) samples", row[1])
        if match is None or row[3] != unit or row[4] not in FINGERS_PER_DEVICE:
            raise PelgromError(f"values.csv: cannot read {','.join(row)!r}")
        try:
            bounds.append(float(row[2]))
        except ValueError as error:
            raise PelgromError(f"values.csv: cannot read {','.join(row)!r}") from error
        places.add((match[1], int(match[2]), row[4]))
    if len(places) != 1 or not all(map(math.isfinite, bounds)):
        raise PelgromError(f"values.csv: the two values of {row_name} differ in corner, count or netlist,"
                           " or are not finite")
    corner, count, netlist = places.pop()
    if count < SAMPLES:
        raise PelgromError(f"values.csv: {row_name} has {count} samples, fewer than {SAMPLES}")
    return corner, count, netlist, sorted(bounds)


def read_figures(text, name):
    """'name = number' lines of one post.log."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        try:
            if len(words) != 3 or words[1] != "=":
                raise ValueError
            value = float(words[2])
        except ValueError as error:
            raise PelgromError(f"{name} line {number}: cannot read {line!r}") from error
        if not math.isfinite(value):
            raise PelgromError(f"{name} line {number}: {line!r} is not finite")
        if words[0] in figures:
            raise PelgromError(f"{name} line {number}: {words[0]} printed twice")
        figures[words[0]] = value
    return figures


def read_samples(folder, corner, count, bench="pair", names=PAIR_FIGURES):
    """Printed figures of every sample run of a bench, one array per figure."""
    runs = sorted(Path(folder).glob(f"{bench}/{corner}_sample_*/post.log"))
    if len(runs) != count:
        raise PelgromError(f"{folder}/{bench} holds {len(runs)} {corner} sample logs, values.csv counts {count}")
    samples = [read_figures(path.read_text(), f"{path.parent.name}/post.log") for path in runs]
    for name in names:
        lacking = [path.parent.name for path, figures in zip(runs, samples) if name not in figures]
        if lacking:
            raise PelgromError(f"{name} is missing from the post.log of {', '.join(lacking)}")
    return {name: np.array([figures[name] for figures in samples]) for name in names}


def check_bounds(bounds, figures, row, unit):
    """Fail unless the mean -+ 3 sigma that values.csv gives for a row is that of the sample logs' figures."""
    mean, sigma = float(np.mean(figures)), float(np.std(figures, ddof=1))
    for bound, ours in zip(bounds, [mean - 3 * sigma, mean + 3 * sigma]):
        if not math.isclose(bound, ours, rel_tol=1e-6, abs_tol=1e-6):
            raise PelgromError(f"values.csv gives {bound:.6g} {unit} for {row}, the sample logs {ours:.6g} {unit}")
    return mean, sigma


def compare(samples, parameters, fingers_per_device):
    """Terms of the estimate, and the estimate against the sample sigma, of each pair's offset (mV)."""
    results = {}
    for polarity, params in PAIRS.items():
        suffix = "" if polarity == "n" else "_p"
        offsets = samples[f"offset{suffix}_mv"]
        id_over_gm = float(np.mean(samples[f"id{suffix}_ua"] / samples[f"gm{suffix}_us"]))
        threshold, factor = estimate(params, parameters, id_over_gm, fingers_per_device)
        results[params.name] = {
            "terms": {
                "Id/gm (mV)": 1e3 * id_over_gm,
                "threshold term (mV)": 1e3 * threshold,
                "current-factor term (mV)": 1e3 * factor,
                "sample mean (mV)": float(np.mean(offsets)),
            },
            "compared": {
                "offset sigma (mV), estimate and samples": (
                    "pelgrom", 1e3 * math.hypot(threshold, factor), float(np.std(offsets, ddof=1))),
            },
        }
    return results


def outside(results):
    low, high = BAND
    misses = []
    for cell, figures in results.items():
        for name, (_, predicted, sigma) in figures["compared"].items():
            value = ratio(predicted, sigma)
            if not low <= value <= high:
                misses.append(f"{cell}: estimate/sample sigma {value:.3f} outside {low} to {high}")
    return misses


def main(folder):
    models = kit() / "models"
    parameters = read_parameters(read_text(models / "sg13g2_moslv_mismatch.lib"))
    applied = read_text(models / "sg13g2_moslv_mod_mismatch.lib")
    for polarity in PAIRS:
        check_applied(applied, polarity)

    # the samples signoff judged, recomputed from each run's printed offset
    corner, count, netlist, bounds = read_values(read_text(Path(folder) / "values.csv"))
    samples = read_samples(folder, corner, count)
    check_bounds(bounds, samples["offset_mv"], ROW, "mV")

    results = compare(samples, parameters, FINGERS_PER_DEVICE[netlist])
    print(f"{corner}, {count} samples, {netlist} netlists; hand is the Pelgrom estimate, simulated the samples\n"
          f"{table(results)}")
    return outside(results)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python -m bustle.bench.pelgrom RUN/spec")
    try:
        misses = main(sys.argv[1])
    except PelgromError as error:
        raise SystemExit(f"pelgrom: {error}")
    if misses:
        raise SystemExit("pelgrom: " + "; ".join(misses))
