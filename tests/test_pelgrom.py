import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bustle.bench.handcheck import kit
from bustle.bench.pelgrom import (BAND, PelgromError, check_applied, compare, estimate, main, outside, read_parameters,
                                  read_samples, read_values)
from bustle.params import PAIR_N, PAIR_P

ROOT = Path(__file__).resolve().parents[1]
MODELS = kit() / "models"
KIT_PARAMETERS = (MODELS / "sg13g2_moslv_mismatch.lib").read_text()
KIT_APPLIED = (MODELS / "sg13g2_moslv_mod_mismatch.lib").read_text()
HEADER = "row,where,value,unit,netlist\n"


def parameter_text(values):
    return "* ngspice mismatch parameters\n" + "".join(f".param {name} = {value}\n" for name, value in values.items())


MADE_UP = {
    "sg13g2_lv_nmos_delvto_mm": 0.004, "sg13g2_lv_nmos_factuo_mm": 0.006,
    "sg13g2_lv_nmos_dw_mm": 4e-9, "sg13g2_lv_nmos_dl_mm": 2e-9,
    "sg13g2_lv_pmos_delvto_mm": 0.002, "sg13g2_lv_pmos_factuo_mm": 0.003,
    "sg13g2_lv_pmos_dw_mm": 4e-9, "sg13g2_lv_pmos_dl_mm": 2e-9,
}


# kit files

def test_kit_parameters_are_read():
    values = read_parameters(KIT_PARAMETERS)
    assert values["sg13g2_lv_nmos_delvto_mm"] == 0.0039
    assert values["sg13g2_lv_pmos_factuo_mm"] == 0.0033
    assert values["sg13g2_lv_pmos_dl_mm"] == 2e-9
    assert len(values) == 8


def test_made_up_parameters_are_read():
    assert read_parameters(parameter_text(MADE_UP)) == MADE_UP


@pytest.mark.parametrize("name", list(MADE_UP))
def test_missing_parameter_fails(name):
    values = {key: value for key, value in MADE_UP.items() if key != name}
    with pytest.raises(PelgromError, match=f"lack {name}"):
        read_parameters(parameter_text(values))


@pytest.mark.parametrize("line", [
    ".param sg13g2_lv_nmos_delvto_mm = 0.0039x",
    ".param sg13g2_lv_nmos_delvto_mm = nan",
    ".param sg13g2_lv_nmos_delvto_mm = -0.0039",
    ".param sg13g2_lv_nmos_delvto_mm = 0",
    ".param sg13g2_lv_nmos_delvto_mm",
    "sg13g2_lv_nmos_delvto_mm = 0.0039",
    ".param sg13g2_lv_nmos_delvto_mm = 0.0039 0.004",
])
def test_garbled_parameter_fails(line):
    text = parameter_text(MADE_UP).replace(".param sg13g2_lv_nmos_delvto_mm = 0.004", line)
    with pytest.raises(PelgromError, match="line 2"):
        read_parameters(text)


def test_parameter_given_twice_fails():
    with pytest.raises(PelgromError, match="twice"):
        read_parameters(parameter_text(MADE_UP) + ".param sg13g2_lv_pmos_dl_mm = 3e-9\n")


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_kit_applies_mismatch_as_modelled(polarity):
    check_applied(KIT_APPLIED, polarity)


@pytest.mark.parametrize("old, new, message", [
    ("{device}_delvto_mm/sqrt(m*l*w*1e12)", "{device}_delvto_mm/sqrt(l*w*1e12)", "sets delvto"),
    ("factuo='agauss(1,", "factuo='agauss(0,", "sets factuo"),
    ("l='agauss(l, {device}_dl_mm", "l='agauss(l, {device}_dw_mm", "sets l"),
])
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_other_application_fails(polarity, old, new, message):
    device = f"sg13g2_lv_{polarity}mos"
    first = KIT_APPLIED.index(f".subckt sg13_lv_{polarity}mos")
    head, tail = KIT_APPLIED[:first], KIT_APPLIED[first:]
    changed = tail.replace(old.format(device=device), new.format(device=device), 1)
    assert changed != tail
    with pytest.raises(PelgromError, match=message):
        check_applied(head + changed, polarity)


def test_missing_subcircuit_fails():
    with pytest.raises(PelgromError, match="subcircuit sg13_lv_pmos"):
        check_applied(KIT_APPLIED.replace(".subckt sg13_lv_pmos", ".subckt sg13_lv_pmos_other"), "p")


def test_missing_draw_fails():
    text = ".subckt sg13_lv_nmos d g s b\nN1 d g s b m w='agauss(w, sg13g2_lv_nmos_dw_mm, 1)'\n.ends\n"
    with pytest.raises(PelgromError, match="sets w"):
        check_applied(text, "n")
    text = text.replace(", 1)", ", (mm_ok != 1 ? 0 : 1))")
    with pytest.raises(PelgromError, match="no delvto, factuo, l"):
        check_applied(text, "n")


@pytest.mark.parametrize("name", ["sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"])
def test_missing_kit_file_fails(tmp_path, monkeypatch, name):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for kept in ["sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"]:
        if kept != name:
            shutil.copy(MODELS / kept, models / kept)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PelgromError, match=f"{name} is missing"):
        main(tmp_path / "spec")


# the estimate

def test_estimate_of_two_finger_devices_by_hand():
    # 2 devices a side of 4 x 1 um: 4 mV / 2 for the threshold; 6e-3 / 2, 4 nm / 4 um and 2 nm / 1 um for
    # the current factor, which is sqrt(9 + 1 + 4) e-3, times Id/gm = 60 mV
    threshold, factor = estimate(PAIR_N, MADE_UP, 0.06, 2)
    assert threshold == pytest.approx(2e-3)
    assert factor == pytest.approx(math.sqrt(14) * 1e-3 * 0.06)


def test_estimate_of_one_finger_devices_by_hand():
    # 4 devices a side of 2 x 1 um, sqrt(2 / 4) of the device's sigma: 4 mV / sqrt(2) for the threshold and
    # sqrt(18 + 4 + 4) e-3 for the current factor
    threshold, factor = estimate(PAIR_N, MADE_UP, 0.06, 1)
    assert threshold == pytest.approx(4e-3 / math.sqrt(2) * math.sqrt(0.5))
    assert factor == pytest.approx(math.sqrt(26) * 1e-3 * math.sqrt(0.5) * 0.06)


def test_pmos_estimate_uses_its_own_parameters():
    # 2 devices a side of 4 x 0.5 um: 2 mV / sqrt(2); 3e-3 / sqrt(2), 1e-3 and 4e-3 for the current factor
    threshold, factor = estimate(PAIR_P, MADE_UP, 0.07, 2)
    assert threshold == pytest.approx(2e-3 / math.sqrt(2))
    assert factor == pytest.approx(math.sqrt(4.5 + 1 + 16) * 1e-3 * 0.07)


# sample runs

def offsets(mean, sigma, seed=3):
    draws = np.random.default_rng(seed).standard_normal(30)
    return mean + sigma * (draws - draws.mean()) / np.std(draws, ddof=1)


def sample_folder(folder, offset_n, offset_p, netlist="layout", count=None, corner="tt"):
    """A signoff spec folder with one post.log a sample and values.csv for the NMOS row."""
    for index, (value_n, value_p) in enumerate(zip(offset_n.tolist(), offset_p.tolist()), 1):
        run = folder / "pair" / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"* {PAIR_N.name}\noffset_mv = {value_n!r}\ngm_us = 160\nid_ua = 10\n"
                                      f"* {PAIR_P.name}\noffset_p_mv = {value_p!r}\ngm_p_us = 125\nid_p_ua = 9\n")
    mean, sigma = float(np.mean(offset_n)), float(np.std(offset_n, ddof=1))
    where = f"{corner}, 3sigma of {count or len(offset_n)} samples"
    (folder / "values.csv").write_text(HEADER + f'pair_offset,"{where}",{mean - 3 * sigma!r},mV,{netlist}\n'
                                       f'pair_offset,"{where}",{mean + 3 * sigma!r},mV,{netlist}\n')


def kit_estimates(netlist="layout"):
    parameters = read_parameters(KIT_PARAMETERS)
    fingers = 1 if netlist == "layout" else 2
    return [1e3 * math.hypot(*estimate(PAIR_N, parameters, 10 / 160, fingers)),
            1e3 * math.hypot(*estimate(PAIR_P, parameters, 9 / 125, fingers))]


@pytest.mark.parametrize("netlist", ["layout", "schematic"])
def test_matching_samples_pass(tmp_path, capsys, netlist):
    estimate_n, estimate_p = kit_estimates(netlist)
    sample_folder(tmp_path, offsets(0.4, estimate_n), offsets(-0.2, estimate_p, seed=5), netlist=netlist)
    assert main(tmp_path) == []
    output = capsys.readouterr().out
    assert f"30 samples, {netlist} netlists" in output
    rows = [line.split() for line in output.splitlines()]
    assert [row[-1] for row in rows if row[:2] == ["offset", "sigma"]] == ["1.000", "1.000"]
    assert [row[-1] for row in rows if row[:2] == ["sample", "mean"]] == ["0.4", "-0.2"]
    assert [row[0] for row in rows if row and row[0].startswith("pair_")] == [PAIR_N.name, PAIR_P.name]


@pytest.mark.parametrize("ratio, inside", [(BAND[0] + 0.002, True), (BAND[0] - 0.002, False),
                                           (BAND[1] - 0.002, True), (BAND[1] + 0.002, False),
                                           (1 / math.sqrt(2), False), (math.sqrt(2), False), (2, False)])
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_ratio_at_the_band_edges(tmp_path, ratio, inside, polarity):
    # one pair at the given ratio, the other exactly on its estimate, each way round
    estimates = kit_estimates()
    sigmas = list(estimates)
    index = 0 if polarity == "n" else 1
    sigmas[index] = estimates[index] / ratio
    sample_folder(tmp_path, offsets(0.0, sigmas[0]), offsets(0.0, sigmas[1]))
    misses = main(tmp_path)
    if inside:
        assert misses == []
    else:
        name = PAIR_N.name if polarity == "n" else PAIR_P.name
        assert len(misses) == 1 and misses[0].startswith(f"{name}: estimate/sample sigma")


def test_both_pairs_outside_are_both_named():
    results = {cell: {"compared": {"sigma": ("pelgrom", value, 1.0)}}
               for cell, value in [("first", 0.5), ("second", 2.0), ("third", 1.0)]}
    misses = outside(results)
    assert [miss.split(":")[0] for miss in misses] == ["first", "second"]
    assert [miss.split(":")[0] for miss in outside(dict(reversed(results.items())))] == ["second", "first"]


def test_compare_takes_id_over_gm_from_the_samples():
    samples = {"offset_mv": offsets(0, 1), "gm_us": np.full(30, 200.0), "id_ua": np.full(30, 10.0),
               "offset_p_mv": offsets(0, 1), "gm_p_us": np.full(30, 100.0), "id_p_ua": np.full(30, 10.0)}
    results = compare(samples, MADE_UP, 2)
    terms = results[PAIR_N.name]["terms"]
    assert terms["Id/gm (mV)"] == pytest.approx(50.0)
    assert terms["current-factor term (mV)"] == pytest.approx(1e3 * math.sqrt(14) * 1e-3 * 0.05)
    assert results[PAIR_P.name]["terms"]["Id/gm (mV)"] == pytest.approx(100.0)
    (compared,) = results[PAIR_N.name]["compared"].values()
    assert compared[2] == pytest.approx(1.0)


# values.csv and the sample logs

GOOD_VALUES = HEADER + ('pair_offset,"tt, 3sigma of 30 samples",-5.5,mV,layout\n'
                        'pair_offset,"tt, 3sigma of 30 samples",5.3,mV,layout\n')


def test_values_are_read():
    assert read_values(GOOD_VALUES) == ("tt", 30, "layout", [-5.5, 5.3])


@pytest.mark.parametrize("count, fails", [(29, True), (30, False), (300, False)])
def test_too_few_samples_fail(count, fails):
    text = GOOD_VALUES.replace("of 30 samples", f"of {count} samples")
    if fails:
        with pytest.raises(PelgromError, match="fewer than 30"):
            read_values(text)
    else:
        assert read_values(text)[1] == count


@pytest.mark.parametrize("old, new", [
    (HEADER, ""),
    ("-5.5", "minus"),
    ("-5.5", "nan"),
    ("5.3,mV", "inf,mV"),
    ("-5.5,mV", "-5.5,V"),
    ("3sigma", "sigma"),
    (",layout\n", ",layout,extra\n"),
    ("layout", "extracted"),
    ('of 30 samples",5.3', 'of 31 samples",5.3'),
    ("pair_offset", "pair_other"),
])
def test_garbled_values_fail(old, new):
    with pytest.raises(PelgromError, match="values.csv"):
        read_values(GOOD_VALUES.replace(old, new, 1))


@pytest.mark.parametrize("text", ["", HEADER + GOOD_VALUES.splitlines()[1] + "\n",
                                  GOOD_VALUES + 'pair_offset,"tt, 3sigma of 30 samples",5.4,mV,layout\n'])
def test_values_without_exactly_two_rows_fail(text):
    with pytest.raises(PelgromError, match="values.csv"):
        read_values(text)


def test_missing_values_file_fails(tmp_path):
    sample_folder(tmp_path, offsets(0, 2), offsets(0, 1.6))
    (tmp_path / "values.csv").unlink()
    with pytest.raises(PelgromError, match="values.csv is missing"):
        main(tmp_path)


def test_fewer_logs_than_values_count_fails(tmp_path):
    sample_folder(tmp_path, offsets(0, 2), offsets(0, 1.6), count=31)
    with pytest.raises(PelgromError, match="holds 30 tt sample logs, values.csv counts 31"):
        main(tmp_path)


def test_logs_of_another_corner_fail(tmp_path):
    sample_folder(tmp_path, offsets(0, 2), offsets(0, 1.6), corner="ss_hot")
    (tmp_path / "values.csv").write_text((tmp_path / "values.csv").read_text().replace("ss_hot", "tt"))
    with pytest.raises(PelgromError, match="holds 0 tt sample logs"):
        main(tmp_path)


def test_values_that_disagree_with_the_logs_fail(tmp_path):
    sample_folder(tmp_path, offsets(0, 2), offsets(0, 1.6))
    path = tmp_path / "pair" / "tt_sample_7" / "post.log"
    lines = path.read_text().splitlines()
    lines[1] = "offset_mv = 9.5"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PelgromError, match="values.csv gives"):
        main(tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("gm_p_us = 125", "", "gm_p_us is missing from the post.log of tt_sample_4"),
    ("gm_us = 160", "gm_us = 1.6e2 uS", "tt_sample_4/post.log line 3"),
    ("gm_us = 160", "gm_us = nan", "not finite"),
    ("gm_us = 160", "gm_us 160", "line 3"),
    ("gm_us = 160", "gm_us = 160\noffset_mv = 0.1", "offset_mv printed twice"),
])
def test_garbled_log_fails(tmp_path, old, new, message):
    sample_folder(tmp_path, offsets(0, 2), offsets(0, 1.6))
    path = tmp_path / "pair" / "tt_sample_4" / "post.log"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(PelgromError, match=message):
        read_samples(tmp_path, "tt", 30)


def test_script_exits_non_zero_outside_the_band(tmp_path):
    estimate_n, estimate_p = kit_estimates()
    sample_folder(tmp_path, offsets(0, estimate_n * math.sqrt(2)), offsets(0, estimate_p))
    result = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "bustle.bench.pelgrom", str(tmp_path)],
                            cwd=ROOT, env=os.environ, capture_output=True, text=True)
    assert result.returncode != 0
    assert PAIR_N.name in result.stderr and "0.707" in result.stderr
    assert PAIR_P.name in result.stdout
