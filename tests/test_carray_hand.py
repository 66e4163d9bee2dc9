import re
import shutil

import pytest

from bustle.bench import carray_hand
from bustle.bench.carray import TABLE, folder_figures
from bustle.bench.carray_hand import (CORNERS, SECTIONS, coefficients, hand, main, outside, simulate,
                                      unit_capacitance)
from bustle.bench.handcheck import HandCheckError, kit, ratio
from bustle.params import CARRAY_PAIR, CapacitorArray
from test_carray_bench import COUPLING_FF, write_table

KIT_MODELS = kit() / "models"
MODEL_FILES = [CORNERS, "capacitors_mod.lib", "capacitors_mod_mismatch.lib"]

# 1.5 fF/um2 over 7.4 um squared and 40 aF/um over its four edges
UNIT_FF = 1.5 * 7.4 ** 2 + 0.04 * 4 * 7.4


# the bench deck on the schematic netlist at tt

@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("carray_hand")
    simulate(folder)
    return folder, hand(folder)


@pytest.mark.parametrize("group", "ab")
def test_hand_and_simulation_agree(run, group):
    folder, results = run
    kind, hand_value, simulated = results[CARRAY_PAIR.name]["compared"][f"c_{group}_ff"]
    assert hand_value == pytest.approx(CARRAY_PAIR.units(group) * UNIT_FF, rel=1e-9)
    assert 0.98 <= ratio(hand_value, simulated) <= 1.02, f"hand {hand_value:.4g}, simulated {simulated:.4g} fF"
    assert not outside(results)


def test_schematic_has_no_coupling_and_no_ratio_error(run):
    folder, results = run
    cell, values = folder_figures(folder)
    assert values["c_ab_ff"] == 0.0
    assert values["ratio_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["unit_ff"] == pytest.approx(UNIT_FF, rel=1e-4)


def test_main_prints_the_table(tmp_path, capsys):
    main(tmp_path)
    output = capsys.readouterr().out
    assert output.startswith("tt, 27 C, cap_typ")
    for term in ["CJ (fF/um2)", "CJSW (aF/um)", "unit (fF)", "c_a_ff", "c_b_ff"]:
        assert f"\n{term} " in output


# the coefficients from the kit's files

def test_kit_coefficients():
    for name in SECTIONS:
        area, perimeter = coefficients(KIT_MODELS, name)
        assert area == pytest.approx(1.5e-15, rel=1e-12)
        assert perimeter == pytest.approx(40e-18, rel=1e-12)
    assert 1e15 * unit_capacitance(1.5e-15, 40e-18, 7.4) == pytest.approx(UNIT_FF, rel=1e-12)


@pytest.fixture
def models(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    for name in MODEL_FILES:
        shutil.copy(KIT_MODELS / name, folder / name)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path.name}"
    path.write_text(text.replace(old, new))


def test_copied_models_give_the_kit_coefficients(models):
    assert coefficients(models, SECTIONS[0]) == coefficients(KIT_MODELS, SECTIONS[0])


def test_coefficients_follow_the_files(models):
    # the hand figure is read, not assumed: a changed area and edge coefficient and a changed sf come through
    edit(models / CORNERS, ".param cap_carea = 1.5E-15", ".param cap_carea = 2E-15")
    edit(models / "capacitors_mod.lib", "CJSW=40E-18", "CJSW=50E-18")
    area, perimeter = coefficients(models, "cap_typ")
    assert (area, perimeter) == pytest.approx((2e-15, 50e-18), rel=1e-12)
    edit(models / "capacitors_mod.lib", ".param sf=1E-6", ".param sf=1E-7")
    area, perimeter = coefficients(models, "cap_typ")
    assert (area, perimeter) == pytest.approx((2e-13, 500e-18), rel=1e-12)


@pytest.mark.parametrize("name", MODEL_FILES)
def test_missing_model_file_fails(models, name):
    (models / name).unlink()
    with pytest.raises(HandCheckError, match=f"model file .*{re.escape(name)} is missing"):
        hand(models.parent, models)


@pytest.mark.parametrize("name, old, new, says", [
    (CORNERS, ".param cap_carea = 1.5E-15", ".param cap_carea = 1.5E-15x", "cannot read"),
    (CORNERS, ".param cap_carea = 1.5E-15", ".param cap_carea = -1.5E-15", "not a positive number"),
    (CORNERS, ".param cap_carea = 1.5E-15", ".param cap_area = 1.5E-15", "cannot read .*cap_carea"),
    (CORNERS, ".LIB cap_typ\n", ".LIB cap_type\n", "no complete section cap_typ"),
    (CORNERS, ".ENDL cap_typ\n", "\n", "no complete section cap_typ"),
    (CORNERS, ".include capacitors_mod.lib\n.ENDL cap_typ\n", ".ENDL cap_typ\n", "0 models cmim_core"),
    ("capacitors_mod.lib", "CJSW=40E-18", "CJSW=40E-18x", "cannot read"),
    ("capacitors_mod.lib", "CJSW=40E-18", "CJSW=nan", "not a positive number"),
    ("capacitors_mod.lib", " CJSW=40E-18", "", "has no cjsw"),
    ("capacitors_mod.lib", "CJ=cap_carea ", "", "has no cj"),
    ("capacitors_mod.lib", ".model cmim_core", ".model cmim_kern", "0 models cmim_core"),
    ("capacitors_mod.lib", ".param sf=1E-6", ".param sf=0", "not a positive number"),
    ("capacitors_mod.lib", ".param sf=1E-6", "", "0 sf parameters"),
    ("capacitors_mod_mismatch.lib", "CJSW=40E-18", "CJSW=41E-18", "differs from cap_typ"),
], ids=["area_garbled", "area_negative", "area_undefined", "section_renamed", "section_open", "no_include",
        "edge_garbled", "edge_nan", "edge_dropped", "area_dropped", "model_renamed", "sf_zero", "sf_dropped",
        "mismatch_differs"])
def test_garbled_model_file_fails(models, name, old, new, says):
    edit(models / name, old, new)
    with pytest.raises(HandCheckError, match=says):
        hand(models.parent, models)


def test_binary_model_file_fails(models):
    (models / "capacitors_mod.lib").write_bytes(b"\x00\xff\xfe garbage")
    with pytest.raises(HandCheckError, match="not text"):
        hand(models.parent, models)


# the band on made-up tables

def made_up(folder, scale_a=1.0, scale_b=1.0):
    """A bench table whose groups are scale times the hand figure."""
    groups = {group: CARRAY_PAIR.units(group) * UNIT_FF for group in "ab"}
    write_table(folder, c_a=groups["a"] * scale_a, c_b=groups["b"] * scale_b,
                coupling=(COUPLING_FF, COUPLING_FF))
    return hand(folder)


@pytest.mark.parametrize("scale, inside", [
    (1.0, True), (1 / 1.019, True), (1 / 1.021, False), (1 / 0.981, True), (1 / 0.979, False),
    (2.0, False), (0.5, False), (6 / 8, False), (7 / 8, False)],
    ids=["equal", "hand_high_inside", "hand_high_past", "hand_low_inside", "hand_low_past", "double", "half",
         "column_dropped", "unit_dropped"])
@pytest.mark.parametrize("group", "ab")
def test_band_edges_a_factor_of_two_and_dropped_units(tmp_path, scale, inside, group):
    results = made_up(tmp_path, **{f"scale_{group}": scale})
    misses = outside(results)
    assert (not misses) is inside
    assert all(f"c_{group}_ff" in miss for miss in misses)


def test_both_groups_off_fail_twice(tmp_path):
    assert len(outside(made_up(tmp_path, scale_a=2.0, scale_b=0.5))) == 2


@pytest.mark.parametrize("changes, says", [
    ({"c_b": 0.0}, "bench table: .*top_b to bottom .* not positive"),
    ({"c_a": -100.0}, "bench table: .*top_a to bottom .* not positive"),
])
def test_dropped_or_reversed_group_fails(tmp_path, changes, says):
    write_table(tmp_path, **changes)
    with pytest.raises(HandCheckError, match=says):
        hand(tmp_path)


def test_missing_bench_table_fails(tmp_path):
    with pytest.raises(HandCheckError, match=f"bench table: {TABLE} missing"):
        hand(tmp_path)


def test_table_of_another_cell_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(carray_hand, "CELL", CapacitorArray(unit=7.4, rows=2, pattern="baaab", dummies=1))
    write_table(tmp_path)
    with pytest.raises(HandCheckError, match="not carray_u7p4_r2_baaab_d1"):
        hand(tmp_path)
