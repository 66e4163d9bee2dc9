import math
import re
import sys
from pathlib import Path

from bustle.bench.handcheck import HandCheckError, kit, table
from bustle.bench.models import pairs, read_lines, subcircuit
from bustle.bench.pelgrom import PelgromError, check_bounds, outside, read_samples, read_text, read_values
from bustle.bench.rarray_hand import kit_parameters
from bustle.params import CARRAY_PAIR, RARRAY_LADDER

FIGURE = "ratio_err_pct"
ROWS = {"rarray": "rarray_ratio", "carray": "carray_ratio"}

# the ladder's figure is unit 8 over unit 7, two units of one size
LADDER_UNITS = 2

# draws of the kit's rppd, as the estimate models them: one standard deviation a draw, off for mm_ok != 1
RPPD_DRAWS = {name: "gauss(1,1,(mm_ok!=1?0:1))" for name in ("nsmm_rsh", "nsmm_w", "nsmm_l")}
CMIM_DRAW = "agauss(1,{sigma},(mm_ok!=1?0:1))"
CMIM_SCALE = "(1+(cap_carea_mm-1)/sqrt(l*w*1e12))"


class MatchError(PelgromError):
    pass


def subcircuit_values(path, name):
    """Every NAME=VALUE of the lines inside one subcircuit of a model file, as a list of values a name."""
    values = {}
    for line in subcircuit(read_lines(path), name, Path(path).name):
        for key, value in pairs(line):
            values.setdefault(key, []).append("".join(value.strip("'").split()))
    return values


def single(values, name, where):
    found = values.get(name, [])
    if len(found) != 1:
        raise MatchError(f"{where}: {name} is set {len(found)} times, not once")
    return found[0]


def number(text, name, where):
    try:
        value = float(text)
    except ValueError as error:
        raise MatchError(f"{where}: cannot read {name} = {text!r}") from error
    if not math.isfinite(value) or value < 0:
        raise MatchError(f"{where}: {name} = {text} is not a finite number of at least zero")
    return value


def rppd_parameters(models):
    """Mismatch terms of the kit's rppd, with its sheet resistance, width offset and head resistance."""
    path = Path(models) / "resistors_mod_mismatch.lib"
    where = f"{path.name}: rppd"
    values = subcircuit_values(path, "rppd")
    for name, draw in RPPD_DRAWS.items():
        if single(values, name, where) != draw:
            raise MatchError(f"{where} draws {name} not as {draw}, which the estimate models")
    found = {name: number(single(values, name, where), name, where) for name in ("smm_rsh", "smm_w", "smm_l")}
    try:
        return {**found, **kit_parameters(models)}
    except HandCheckError as error:
        raise MatchError(str(error)) from error


def cmim_sigma(models):
    """Relative sigma of a cap_cmim of 1 um2 from the kit's area draw."""
    path = Path(models) / "capacitors_mod_mismatch.lib"
    where = f"{path.name}: cap_cmim"
    values = subcircuit_values(path, "cap_cmim")
    found = re.fullmatch(r"agauss\(1,([0-9.eE+-]+),\(mm_ok!=1\?0:1\)\)", single(values, "cap_carea_mm", where))
    if found is None:
        raise MatchError(f"{where} does not draw cap_carea_mm as {CMIM_DRAW}")
    scales = values.get("scale", [])
    if not scales or any(scale != CMIM_SCALE for scale in scales):
        raise MatchError(f"{where} is not scaled as {CMIM_SCALE}")
    return number(found.group(1), "cap_carea_mm", where)


def ladder_estimate(params, kit_values):
    """Sigma of the ratio of two ladder units (%), with the head resistance, which does not vary, taken out."""
    width = params.w + kit_values["width_offset"]
    length = params.l
    relative = math.sqrt((kit_values["smm_rsh"] / 100) ** 2 / (width * length)
                         + kit_values["smm_w"] ** 2 / (width ** 2 * length)
                         + kit_values["smm_l"] ** 2 / (width * length ** 2))
    body = kit_values["rsh"] * length / width
    heads = 2 * kit_values["rzspec"] / params.w
    unit = relative * body / (body + heads)
    return {
        "unit sigma (%)": 100 * unit,
        "body share of the unit": body / (body + heads),
        "ratio sigma (%)": 100 * unit * math.sqrt(LADDER_UNITS),
    }


def capacitor_estimate(params, sigma_um):
    """Sigma of the ratio of the two groups' capacitances (%), each group the sum of its units."""
    unit = sigma_um / params.unit
    return {
        "unit sigma (%)": 100 * unit,
        "units of a": params.units("a"),
        "units of b": params.units("b"),
        "ratio sigma (%)": 100 * unit * math.sqrt(1 / params.units("a") + 1 / params.units("b")),
    }


def compare(folder, bench, estimate):
    """The estimate against the sigma of the samples that signoff judged, after checking its mean -+ 3 sigma."""
    row = ROWS[bench]
    corner, count, netlist, bounds = read_values(read_text(Path(folder) / "values.csv"), row, "%")
    figures = read_samples(folder, corner, count, bench, [FIGURE])[FIGURE]
    mean, sigma = check_bounds(bounds, figures, row, "%")
    terms = {name: value for name, value in estimate.items() if name != "ratio sigma (%)"}
    terms["sample mean (%)"] = mean
    return f"{corner}, {count} samples, {netlist} netlists", {
        "terms": terms,
        "compared": {"ratio sigma (%), estimate and samples": ("match", estimate["ratio sigma (%)"], sigma)},
    }


def main(folder):
    models = kit() / "models"
    ladder = ladder_estimate(RARRAY_LADDER, rppd_parameters(models))
    capacitors = capacitor_estimate(CARRAY_PAIR, cmim_sigma(models))

    results = {}
    for bench, params, estimate in (("rarray", RARRAY_LADDER, ladder), ("carray", CARRAY_PAIR, capacitors)):
        where, results[params.name] = compare(folder, bench, estimate)
        print(f"{params.name}: {where}")
    print(f"hand is the kit's mismatch estimate, simulated the samples\n{table(results)}")
    return outside(results)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python -m bustle.bench.arraymatch RUN/spec")
    try:
        misses = main(sys.argv[1])
    except PelgromError as error:
        raise SystemExit(f"arraymatch: {error}")
    if misses:
        raise SystemExit("arraymatch: " + "; ".join(misses))
