import math
import shutil
from dataclasses import replace

import numpy as np
import pytest

from bustle.bench.arraymatch import (capacitor_estimate, cmim_sigma, compare, ladder_estimate, main,
                                     rppd_parameters)
from bustle.bench.handcheck import kit
from bustle.bench.pelgrom import BAND, PelgromError
from bustle.params import CARRAY_PAIR, RARRAY_LADDER, CapacitorArray

MODELS = kit() / "models"
KIT_FILES = ["resistors_mod_mismatch.lib", "cornerRES.lib", "resistors_mod.lib", "capacitors_mod_mismatch.lib"]
HEADER = "row,where,value,unit,netlist\n"

# a made-up rppd: 1.5 % um on the sheet, 10 nm on each edge, no widening and no heads
PLAIN = {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01, "rzspec": 0.0, "width_offset": 0.0, "rsh": 260.0}


@pytest.fixture
def models(tmp_path):
    """A copy of the kit's model files that a test may garble."""
    folder = tmp_path / "models"
    shutil.copytree(MODELS, folder)
    return folder


def garble(models, name, old, new, start=""):
    """Replace old by new once, in the first place from start on."""
    path = models / name
    text = path.read_text()
    offset = text.index(start) if start else 0
    assert old in text[offset:]
    path.write_text(text[:offset] + text[offset:].replace(old, new, 1))


# kit files

def test_kit_rppd_is_read():
    assert rppd_parameters(MODELS) == pytest.approx({"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01, "rsh": 260.0,
                                                     "width_offset": 0.006, "rzspec": 35.0})


def test_kit_cmim_is_read():
    assert cmim_sigma(MODELS) == 0.01


@pytest.mark.parametrize("old, new, says", [
    (".subckt rppd ", ".subckt rppd_x ", "no complete subcircuit rppd"),
    ("+smm_rsh=1.5", "+smm_rsh=1.5x", "cannot read smm_rsh"),
    ("+smm_rsh=1.5", "+smm_rsh=nan", "not a finite number"),
    ("+smm_w=0.01", "+smm_w=-0.01", "not a finite number"),
    ("+smm_l=0.01", "", "smm_l is set 0 times"),
    ("+smm_rsh=1.5", "+smm_rsh=1.5\n+smm_rsh=2", "smm_rsh is set 2 times"),
    ("nsmm_rsh='gauss(1, 1,", "nsmm_rsh='gauss(1, 2,", "draws nsmm_rsh not as"),
], ids=["no_subckt", "word", "nan", "negative", "missing", "twice", "other_draw"])
def test_garbled_rppd_model_fails(models, old, new, says):
    garble(models, "resistors_mod_mismatch.lib", old, new, start=".subckt rppd ")
    with pytest.raises(PelgromError, match=says):
        rppd_parameters(models)


def test_garbled_sheet_resistance_fails(models):
    # the sheet, width offset and heads come from the hand check's reader, whose own tests garble each
    garble(models, "cornerRES.lib", "rsh_rppd  = 260.0\n", "rsh_rppd  = 260x\n")
    with pytest.raises(PelgromError, match="no rsh_rppd"):
        rppd_parameters(models)


@pytest.mark.parametrize("old, new, says", [
    (".subckt cap_cmim ", ".subckt cap_cmim_x ", "no complete subcircuit cap_cmim"),
    ("agauss(1, 0.01,", "agauss(0, 0.01,", "does not draw cap_carea_mm"),
    ("agauss(1, 0.01,", "agauss(1, 0.01x,", "does not draw cap_carea_mm"),
    ("sqrt(l*w*1e12)", "sqrt(l*w)", "not scaled"),
], ids=["no_subckt", "other_mean", "word", "other_scale"])
def test_garbled_cmim_model_fails(models, old, new, says):
    garble(models, "capacitors_mod_mismatch.lib", old, new)
    with pytest.raises(PelgromError, match=says):
        cmim_sigma(models)


# the estimates by hand

def test_ladder_estimate_by_hand():
    # 5 x 20 um: 1.5e-2 squared over 100, 1e-4 over 500 and 1e-4 over 2000 add to 2.5e-6, so 0.158 % a unit
    estimate = ladder_estimate(RARRAY_LADDER, PLAIN)
    assert estimate["unit sigma (%)"] == pytest.approx(100 * math.sqrt(2.5e-6))
    assert estimate["ratio sigma (%)"] == pytest.approx(100 * math.sqrt(5e-6))


def test_heads_as_large_as_the_body_halve_the_ladder_sigma():
    # body 260 x 20 / 5 = 1040 Ohm, so heads of 520 Ohm each (rzspec 2600 Ohm um over 5 um)
    estimate = ladder_estimate(RARRAY_LADDER, {**PLAIN, "rzspec": 520 * 5.0})
    assert estimate["body share of the unit"] == pytest.approx(0.5)
    assert estimate["ratio sigma (%)"] == pytest.approx(50 * math.sqrt(5e-6))


def test_ladder_estimate_widening():
    # a widening of 1 um makes the unit 6 x 20 um for the draws
    estimate = ladder_estimate(RARRAY_LADDER, {**PLAIN, "width_offset": 1.0})
    expected = math.sqrt(2.25e-4 / 120 + 1e-4 / (36 * 20) + 1e-4 / (6 * 400))
    assert estimate["unit sigma (%)"] == pytest.approx(100 * expected)


def test_capacitor_estimate_by_hand():
    # 10 um units, 0.1 % a unit, two groups of 8: 0.1 % times sqrt(1/4)
    estimate = capacitor_estimate(replace(CARRAY_PAIR, unit=10.0), 0.01)
    assert estimate["unit sigma (%)"] == pytest.approx(0.1)
    assert estimate["ratio sigma (%)"] == pytest.approx(0.05)


@pytest.mark.parametrize("pattern", ["babbab", "abaaba"])
def test_unequal_groups_in_both_orders(pattern):
    # 2 rows of 2 and 4 units' columns: 4 and 8 units, sqrt(1/4 + 1/8) either way round
    estimate = capacitor_estimate(CapacitorArray(unit=10.0, rows=2, pattern=pattern), 0.01)
    assert estimate["ratio sigma (%)"] == pytest.approx(0.1 * math.sqrt(1 / 4 + 1 / 8))


# sample runs

def draws(mean, sigma, seed):
    values = np.random.default_rng(seed).standard_normal(30)
    return mean + sigma * (values - values.mean()) / np.std(values, ddof=1)


def kit_estimates():
    ladder = ladder_estimate(RARRAY_LADDER, rppd_parameters(MODELS))["ratio sigma (%)"]
    capacitors = capacitor_estimate(CARRAY_PAIR, cmim_sigma(MODELS))["ratio sigma (%)"]
    return {"rarray": ladder, "carray": capacitors}


def sample_folder(folder, figures, count=None, corner="tt"):
    """A signoff spec folder with a post.log a sample of each bench and values.csv for both rows."""
    lines = [HEADER]
    for bench, row, params in (("rarray", "rarray_ratio", RARRAY_LADDER), ("carray", "carray_ratio", CARRAY_PAIR)):
        for index, value in enumerate(figures[bench].tolist(), 1):
            run = folder / bench / f"{corner}_sample_{index}"
            run.mkdir(parents=True)
            (run / "post.log").write_text(f"* {params.name}\nratio_err_pct = {value!r}\nother_pct = 1\n")
        mean, sigma = float(np.mean(figures[bench])), float(np.std(figures[bench], ddof=1))
        where = f"{corner}, 3sigma of {count or len(figures[bench])} samples"
        lines += [f'{row},"{where}",{mean - 3 * sigma!r},%,layout\n', f'{row},"{where}",{mean + 3 * sigma!r},%,layout\n']
    (folder / "values.csv").write_text("".join(lines))


def matching(scale=None):
    estimates = kit_estimates()
    scale = scale or {}
    return {bench: draws(0.01, sigma / scale.get(bench, 1.0), seed) for (bench, sigma), seed
            in zip(estimates.items(), (3, 5))}


def test_matching_samples_pass(tmp_path, capsys):
    sample_folder(tmp_path, matching())
    assert main(tmp_path) == []
    output = capsys.readouterr().out
    rows = [line.split() for line in output.splitlines()]
    assert [row[-1] for row in rows if row[:2] == ["ratio", "sigma"]] == ["1.000", "1.000"]
    assert f"{RARRAY_LADDER.name}: tt, 30 samples, layout netlists" in output


@pytest.mark.parametrize("ratio, inside", [(BAND[0] + 0.002, True), (BAND[0] - 0.002, False),
                                           (BAND[1] - 0.002, True), (BAND[1] + 0.002, False),
                                           (1 / math.sqrt(2), False), (math.sqrt(2), False)])
@pytest.mark.parametrize("bench", ["rarray", "carray"])
def test_ratio_at_the_band_edges(tmp_path, ratio, inside, bench):
    # one array at the given ratio of estimate to samples, the other exactly on its estimate, each way round
    sample_folder(tmp_path, matching({bench: ratio}))
    misses = main(tmp_path)
    if inside:
        assert misses == []
    else:
        assert len(misses) == 1
        name = RARRAY_LADDER.name if bench == "rarray" else CARRAY_PAIR.name
        assert misses[0].startswith(f"{name}: estimate/sample sigma")


def test_values_that_disagree_with_the_logs_fail(tmp_path):
    sample_folder(tmp_path, matching())
    values = tmp_path / "values.csv"
    lines = values.read_text().splitlines()
    lines[1] = lines[1].rsplit(",", 3)[0] + ",-0.9,%,layout"
    values.write_text("\n".join(lines) + "\n")
    with pytest.raises(PelgromError, match="values.csv gives -0.9 % for rarray_ratio"):
        main(tmp_path)


@pytest.mark.parametrize("bench", ["rarray", "carray"])
def test_missing_sample_log_fails(tmp_path, bench):
    sample_folder(tmp_path, matching())
    (tmp_path / bench / "tt_sample_7" / "post.log").unlink()
    with pytest.raises(PelgromError, match=f"{bench} holds 29 tt sample logs"):
        main(tmp_path)


@pytest.mark.parametrize("text", ["* cell\nother_pct = 1\n", "* cell\nratio_err_pct = 0.1x\n",
                                  "* cell\nratio_err_pct = nan\n", "* cell\nratio_err_pct = 0.1\nratio_err_pct = 0.2\n"],
                         ids=["missing", "word", "nan", "twice"])
def test_garbled_sample_log_fails(tmp_path, text):
    sample_folder(tmp_path, matching())
    (tmp_path / "carray" / "tt_sample_3" / "post.log").write_text(text)
    with pytest.raises(PelgromError):
        main(tmp_path)


def test_row_of_the_wrong_unit_fails(tmp_path):
    sample_folder(tmp_path, matching())
    values = tmp_path / "values.csv"
    values.write_text(values.read_text().replace(",%,", ",mV,"))
    with pytest.raises(PelgromError, match="cannot read"):
        main(tmp_path)


def test_missing_values_fail(tmp_path):
    sample_folder(tmp_path, matching())
    (tmp_path / "values.csv").unlink()
    with pytest.raises(PelgromError, match="values.csv is missing"):
        main(tmp_path)


def test_compare_names_its_run(tmp_path):
    sample_folder(tmp_path, matching())
    where, results = compare(tmp_path, "carray", {"unit sigma (%)": 0.1, "ratio sigma (%)": 0.05})
    assert where == "tt, 30 samples, layout netlists"
    assert results["terms"]["sample mean (%)"] == pytest.approx(0.01)
    kind, estimate, sigma = results["compared"]["ratio sigma (%), estimate and samples"]
    assert estimate == 0.05 and sigma == pytest.approx(kit_estimates()["carray"])


@pytest.mark.parametrize("name", KIT_FILES)
def test_missing_kit_file_fails(tmp_path, monkeypatch, name):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for kept in KIT_FILES:
        if kept != name:
            shutil.copy(MODELS / kept, models / kept)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PelgromError, match=f"{name} is missing"):
        main(tmp_path / "spec")
