import shutil

import numpy as np
import pytest

from bustle.bench.handcheck import BANDS, HandCheckError, kit
from bustle.bench.rarray_hand import hand, kit_parameters, main, outside, simulate, unit_resistance
from bustle.params import RARRAY_LADDER
from test_rarray_bench import LOW, UNITS, table, write

MODELS = kit() / "models"
# 260 Ohm/sq over 20 / 5.006 squares, and 7 Ohm at each end
HAND_UNIT = 260.0 * 20.0 / 5.006 + 14.0


# the deck on the schematic netlist at tt

@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rarray_hand")
    simulate(folder)
    return hand(folder), folder


@pytest.mark.parametrize("name", ["unit_ohm", "current_ua"])
def test_hand_and_simulation_agree(run, name):
    results, folder = run
    kind, hand_value, simulated = results[RARRAY_LADDER.name]["compared"][name]
    assert BANDS[kind][0] <= hand_value / simulated <= BANDS[kind][1], f"hand {hand_value:.5g}, simulated {simulated:.5g}"
    assert not outside(results)


def test_hand_unit_from_the_kit(run):
    results, folder = run
    kind, hand_value, simulated = results[RARRAY_LADDER.name]["compared"]["unit_ohm"]
    assert hand_value == pytest.approx(HAND_UNIT, rel=1e-9)
    assert results[RARRAY_LADDER.name]["compared"]["current_ua"][1] == pytest.approx(0.8e6 / (16 * HAND_UNIT))


def test_main_prints_the_table(tmp_path, capsys):
    main(tmp_path)
    output = capsys.readouterr().out
    assert output.startswith("tt, 27 C, res_typ")
    assert "\nunit_ohm " in output and "\ncurrent_ua " in output and "\nrz each end (Ohm) " in output


# kit parameters

def test_kit_parameters_read_from_the_model_files():
    parameters = kit_parameters()
    assert parameters == pytest.approx({"rsh": 260.0, "width_offset": 0.006, "rzspec": 35.0})
    assert unit_resistance(parameters, 5.0, 20.0) == pytest.approx(HAND_UNIT)


@pytest.fixture
def models(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    for name in ["cornerRES.lib", "resistors_mod.lib"]:
        shutil.copy(MODELS / name, folder / name)
    return folder


def test_copied_model_files_read(models):
    assert kit_parameters(models) == kit_parameters()


@pytest.mark.parametrize("name, old, new, says", [
    ("cornerRES.lib", None, None, "cornerRES.lib is missing"),
    ("resistors_mod.lib", None, None, "resistors_mod.lib is missing"),
    ("cornerRES.lib", ".LIB res_typ\n", ".LIB res_typical\n", "no complete section res_typ"),
    ("cornerRES.lib", ".ENDL res_typ\n", "", "no complete section res_typ"),
    ("cornerRES.lib", "rsh_rppd  = 260.0\n", "rsh_rppd  = 260.0x\n", "no rsh_rppd"),
    ("cornerRES.lib", "rsh_rppd  = 260.0\n", "rsh_rppd  = {rsh}\n", "no rsh_rppd"),
    ("cornerRES.lib", ".include resistors_mod.lib\n.ENDL res_typ", ".ENDL res_typ", "includes 0 model files"),
    ("cornerRES.lib", ".include resistors_mod.lib\n.ENDL res_typ", ".include resistors.lib\n.ENDL res_typ",
     "resistors.lib is missing"),
    ("resistors_mod.lib", ".subckt rppd 1 2 bn\n", ".subckt rppdx 1 2 bn\n", "no complete subcircuit rppd"),
    ("resistors_mod.lib", "+weff=w+0.006e-6\n", "+weff=w*1.0012\n", "weff 'w\\*1.0012' is not w"),
    ("resistors_mod.lib", "+weff=w+0.006e-6\n", "", "weff None is not w"),
    ("resistors_mod.lib", "+rzspec=35e-6\n", "+rzspec=35e-6x\n", "rzspec '35e-6x' is not a number"),
    ("resistors_mod.lib", "+rzspec=35e-6\n", "", "rzspec None is not a number"),
    ("resistors_mod.lib", "+rz=rzspec/w-(postsim>0)*rqrc/w\n", "+rz=rzspec/l\n", "rz 'rzspec/l'"),
    ("resistors_mod.lib", "+postsim=0\n", "+postsim=1\n", "postsim '1'"),
], ids=["no_corner_library", "no_model_file", "section_renamed", "section_open", "sheet_garbled",
        "sheet_expression", "no_include", "include_elsewhere", "no_rppd", "weff_scaled", "no_weff",
        "rzspec_garbled", "no_rzspec", "rz_per_length", "postsim_on"])
def test_missing_or_garbled_model_file_fails(models, name, old, new, says):
    path = models / name
    if old is None:
        path.unlink()
    else:
        # other subcircuits share some lines, so the change goes into the first one from rppd on
        text = path.read_text()
        start = text.find(".subckt rppd") if name == "resistors_mod.lib" else 0
        assert old in text[start:]
        path.write_text(text[:start] + text[start:].replace(old, new, 1))
    with pytest.raises(HandCheckError, match=says):
        kit_parameters(models)


# the comparison on made-up tables

def made_up(folder, unit):
    """A ladder table of sixteen even units of unit Ohm between 0.2 and 1.0 V."""
    volts = LOW + 0.05 * np.arange(UNITS + 1)
    write(folder, table(volts, current=f"{0.05 / unit:.12e}"))


def judged(tmp_path, name):
    results = hand(tmp_path)
    kind, hand_value, simulated = results[RARRAY_LADDER.name]["compared"][name]
    return hand_value / simulated, [miss for miss in outside(results) if f" {name}:" in miss]


@pytest.mark.parametrize("ratio, inside", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_unit_band_edges(tmp_path, ratio, inside):
    made_up(tmp_path, HAND_UNIT / ratio)
    found, misses = judged(tmp_path, "unit_ohm")
    assert found == pytest.approx(ratio, rel=1e-7)
    assert (not misses) is inside


@pytest.mark.parametrize("ratio, inside", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_current_band_edges(tmp_path, ratio, inside):
    # the span off 0.8 V with the unit at the hand value moves the current alone
    volts = LOW + 0.05 / ratio * np.arange(UNITS + 1)
    write(tmp_path, table(volts, current=f"{0.05 / ratio / HAND_UNIT:.12e}"))
    found, misses = judged(tmp_path, "current_ua")
    assert found == pytest.approx(ratio, rel=1e-7)
    assert (not misses) is inside
    assert not judged(tmp_path, "unit_ohm")[1]


@pytest.mark.parametrize("unit", [2 * HAND_UNIT, HAND_UNIT / 2, HAND_UNIT - 14.0],
                         ids=["double", "half", "no_head_resistance"])
def test_factor_of_two_or_a_lost_head_term_fails(tmp_path, unit):
    made_up(tmp_path, unit)
    misses = outside(hand(tmp_path))
    assert [miss.split(":")[0].split()[-1] for miss in misses] == ["unit_ohm", "current_ua"]


def test_garbled_or_missing_bench_table_fails(tmp_path):
    with pytest.raises(HandCheckError, match="bench table: rarray.txt missing"):
        hand(tmp_path)
    made_up(tmp_path, HAND_UNIT)
    path = tmp_path / "rarray.txt"
    path.write_text(path.read_text().replace("current", "current x", 1))
    with pytest.raises(HandCheckError, match="bench table: .*cannot read"):
        hand(tmp_path)


def test_garbled_model_file_fails_the_comparison(tmp_path, models):
    made_up(tmp_path, HAND_UNIT)
    (models / "resistors_mod.lib").write_text("garbage\n")
    with pytest.raises(HandCheckError, match="no complete subcircuit rppd"):
        hand(tmp_path, models)
