import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from bustle.bench import carray
from bustle.bench.carray import TABLE, TableError, figures, folder_figures, main, read_table
from bustle.params import CARRAY_PAIR, CASCODE_N, CapacitorArray

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 1e6
UNIT_FF = 83.324
GROUP_FF = 8 * UNIT_FF
COUPLING_FF = 6.0775


def current(capacitance_ff, frequency=FREQUENCY, volts=1.0):
    """Imaginary part of the current that a capacitance of capacitance_ff draws at volts and frequency."""
    return 2 * math.pi * frequency * volts * capacitance_ff * 1e-15


def table(cell=None, frequency=FREQUENCY, c_a=GROUP_FF, c_b=GROUP_FF, coupling=(COUPLING_FF, COUPLING_FF),
          volts=(1.0, 1.0), idle=(0.0, 0.0)):
    """The deck's table for made-up capacitances, with each number as print writes it."""
    values = {"frequency_hz": frequency}
    for index, (drive, capacitance) in enumerate([("a", c_a), ("b", c_b)]):
        values[f"{drive}_volts"] = volts[index]
        values[f"{drive}_idle"] = idle[index]
        values[f"{drive}_bottom"] = current(capacitance, frequency, volts[index])
        values[f"{drive}_other"] = current(coupling[index], frequency, volts[index])
    lines = [f"cell = {cell or CARRAY_PAIR.name}"] + [f"{name} = {value:.12e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def write_table(folder, **changes):
    (Path(folder) / TABLE).write_text(table(**changes))


def limits():
    config = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    row, = [spec for spec in config["spec"] if spec["name"] == "carray_ratio"]
    assert row["figure"] == "carray.ratio_err_pct"
    return row["min"], row["max"]


def post(*arguments, folder=None):
    """The post script as signoff starts it, with the folder in SIGNOFF_DIR or else in its arguments."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "bustle.bench.carray", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


# known currents

def test_known_currents_give_known_capacitances():
    cell, values = figures(table())
    assert cell == CARRAY_PAIR.name
    assert values["c_a_ff"] == pytest.approx(GROUP_FF, rel=1e-9)
    assert values["c_b_ff"] == pytest.approx(GROUP_FF, rel=1e-9)
    assert values["c_ab_ff"] == pytest.approx(COUPLING_FF, rel=1e-9)
    assert values["unit_ff"] == pytest.approx(UNIT_FF, rel=1e-9)
    assert values["ratio_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_current_of_one_group_at_1_mhz():
    # 8 units of 83.324 fF at 1 MHz and 1 V draw 4.18832 uA, as the schematic run does
    text = table().replace(f"a_bottom = {current(GROUP_FF):.12e}", "a_bottom = 4.188321060283e-06")
    assert figures(text)[1]["c_a_ff"] == pytest.approx(666.592, abs=1e-3)


def test_frequency_and_drive_level_enter_the_capacitance():
    cell, values = figures(table(frequency=2.5e6, volts=(0.5, 2.0)))
    assert values["c_a_ff"] == pytest.approx(GROUP_FF, rel=1e-9)
    assert values["c_b_ff"] == pytest.approx(GROUP_FF, rel=1e-9)
    assert values["c_ab_ff"] == pytest.approx(COUPLING_FF, rel=1e-9)


def test_known_ratio():
    cell, values = figures(table(c_a=8 * 100.0, c_b=8 * 80.0))
    assert values["ratio_err_pct"] == pytest.approx(25.0, rel=1e-9)
    assert values["unit_ff"] == pytest.approx(90.0, rel=1e-9)


@pytest.mark.parametrize("larger", ["a", "b"])
def test_unequal_groups_in_either_order(larger):
    # 3 % more on one group: +3 % with a larger, 1/1.03 - 1 with b larger
    big, small = GROUP_FF * 1.03, GROUP_FF
    c_a, c_b = (big, small) if larger == "a" else (small, big)
    error = figures(table(c_a=c_a, c_b=c_b))[1]["ratio_err_pct"]
    expected = 3.0 if larger == "a" else 100 * (1 / 1.03 - 1)
    assert error == pytest.approx(expected, rel=1e-9)
    assert (error > 0) is (larger == "a")


def test_unit_counts_come_from_the_cell(monkeypatch):
    # three a columns against two b columns, still common-centroid
    uneven = CapacitorArray(unit=7.4, rows=2, pattern="baaab", dummies=1)
    assert (uneven.units("a"), uneven.units("b")) == (6, 4)
    monkeypatch.setattr(carray, "lookup", {uneven.name: uneven}.__getitem__)
    cell, values = figures(table(cell=uneven.name, c_a=6 * UNIT_FF, c_b=4 * UNIT_FF))
    assert values["ratio_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["unit_ff"] == pytest.approx(UNIT_FF, rel=1e-9)


# the carray_ratio row's limits

@pytest.mark.parametrize("error_pct, inside", [
    (0.499, True), (0.501, False), (-0.499, True), (-0.501, False), (0.0, True)])
def test_ratio_error_at_the_row_limits(error_pct, inside):
    low, high = limits()
    cell, values = figures(table(c_a=GROUP_FF * (1 + error_pct / 100), c_b=GROUP_FF))
    assert values["ratio_err_pct"] == pytest.approx(error_pct, abs=1e-9)
    assert (low <= values["ratio_err_pct"] <= high) is inside


# the coupling read from both drives

@pytest.mark.parametrize("apart, passes", [(0.0099, True), (0.0101, False)])
@pytest.mark.parametrize("larger", ["a", "b"])
def test_coupling_readings_within_one_percent(apart, passes, larger):
    high, low = COUPLING_FF * (1 + apart), COUPLING_FF
    coupling = (high, low) if larger == "a" else (low, high)
    if passes:
        assert figures(table(coupling=coupling))[1]["c_ab_ff"] == pytest.approx((high + low) / 2, rel=1e-9)
    else:
        with pytest.raises(TableError, match="coupling between the tops"):
            figures(table(coupling=coupling))


def test_no_coupling_as_in_the_schematic():
    assert figures(table(coupling=(0.0, 0.0)))[1]["c_ab_ff"] == 0.0


@pytest.mark.parametrize("coupling", [(COUPLING_FF, 0.0), (0.0, COUPLING_FF)], ids=["b_missing", "a_missing"])
def test_coupling_seen_from_one_drive_only_fails(coupling):
    with pytest.raises(TableError, match="coupling between the tops"):
        figures(table(coupling=coupling))


# currents of the wrong sense

@pytest.mark.parametrize("changes, says", [
    ({"c_a": -GROUP_FF}, "top_a to bottom is .* not positive"),
    ({"c_b": -GROUP_FF}, "top_b to bottom is .* not positive"),
    ({"c_a": 0.0}, "top_a to bottom is .* not positive"),
    ({"c_b": 0.0}, "top_b to bottom is .* not positive"),
    ({"coupling": (-COUPLING_FF, -COUPLING_FF)}, "with top_a driven .* negative"),
    ({"coupling": (COUPLING_FF, -COUPLING_FF)}, "with top_b driven .* negative"),
], ids=["a_reversed", "b_reversed", "a_open", "b_open", "coupling_reversed", "coupling_b_reversed"])
def test_current_of_the_wrong_sense_fails(changes, says):
    with pytest.raises(TableError, match=says):
        figures(table(**changes))


# drives and frequency

@pytest.mark.parametrize("changes, says", [
    ({"volts": (0.0, 1.0)}, "top_a is not driven"),
    ({"volts": (1.0, 0.0)}, "top_b is not driven"),
    ({"volts": (-1.0, 1.0)}, "top_a is not driven"),
    ({"idle": (1.0, 0.0)}, "other top moves .* top_a is driven"),
    ({"idle": (0.0, 1e-6)}, "other top moves .* top_b is driven"),
    ({"frequency": 0.0}, "frequency 0 Hz is not positive"),
    ({"frequency": -1e6}, "is not positive"),
])
def test_wrong_drive_or_frequency_fails(changes, says):
    with pytest.raises(TableError, match=says):
        figures(table(**changes))


@pytest.mark.parametrize("drive, port", [("a", "top_a"), ("b", "top_b")])
def test_missing_drive_fails(drive, port):
    text = "".join(line + "\n" for line in table().splitlines() if not line.startswith(f"{drive}_"))
    with pytest.raises(TableError, match=f"no run with {port} driven"):
        read_table(text)


@pytest.mark.parametrize("key", carray.KEYS)
def test_missing_line_fails(key):
    text = "".join(line + "\n" for line in table().splitlines() if not line.startswith(f"{key} "))
    with pytest.raises(TableError, match=f"lacks its {key} line"):
        read_table(text)


@pytest.mark.parametrize("key", [key for key in carray.KEYS if key != "cell"])
@pytest.mark.parametrize("garble, says", [
    ("{}x", "cannot read"), ("nan", "not a finite number"), ("inf", "not a finite number"), ("", "cannot read")])
def test_garbled_number_fails(key, garble, says):
    lines = table().splitlines()
    index, = [index for index, line in enumerate(lines) if line.startswith(f"{key} ")]
    value = lines[index].split()[2]
    lines[index] = f"{key} = {garble.format(value)}".rstrip()
    with pytest.raises(TableError, match=says):
        read_table("\n".join(lines))


@pytest.mark.parametrize("old, new, says", [
    ("a_bottom = ", "a_bottom ", "cannot read"),
    ("a_bottom = ", "a_bottom: ", "cannot read"),
    ("a_bottom = ", "a_bottom = 1 ", "cannot read"),
    ("a_bottom = ", "a_ground = ", "cannot read"),
    ("cell = ", "cell ", "cannot read"),
    ("cell = ", "cell = two ", "cannot read"),
    ("frequency_hz = ", "b_other = 1\nfrequency_hz = ", "b_other given twice"),
])
def test_garbled_line_fails(old, new, says):
    text = table()
    assert old in text
    with pytest.raises(TableError, match=says):
        read_table(text.replace(old, new, 1))


@pytest.mark.parametrize("text", ["", "\n\n", "garbage\n"], ids=["empty", "blank", "garbage"])
def test_empty_or_foreign_table_fails(text):
    with pytest.raises(TableError):
        figures(text)


def test_unknown_cell_fails():
    with pytest.raises(TableError, match="unknown cell 'carray_nokit'"):
        figures(table(cell="carray_nokit"))


def test_cell_that_is_not_a_capacitor_array_fails():
    with pytest.raises(TableError, match="not a capacitor array"):
        figures(table(cell=CASCODE_N.name))


# the folder and the post script

def test_folder_figures(tmp_path):
    write_table(tmp_path)
    cell, values = folder_figures(tmp_path)
    assert cell == CARRAY_PAIR.name
    assert list(values) == ["ratio_err_pct", "c_a_ff", "c_b_ff", "c_ab_ff", "unit_ff"]


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match=f"{TABLE} missing"):
        folder_figures(tmp_path)


def test_garbled_table_names_its_file(tmp_path):
    write_table(tmp_path, c_b=-GROUP_FF)
    with pytest.raises(TableError, match=f"{TABLE}: .*not positive"):
        folder_figures(tmp_path)


def test_main_prints_each_figure_once(tmp_path, capsys):
    write_table(tmp_path, c_a=GROUP_FF * 1.002)
    main(tmp_path)
    output = capsys.readouterr().out
    assert re.findall(r"(?m)^\* (\S+)$", output) == [CARRAY_PAIR.name]
    for name in ["ratio_err_pct", "c_a_ff", "c_b_ff", "c_ab_ff", "unit_ff"]:
        assert len(re.findall(rf"(?m)^{name} = ", output)) == 1
    assert float(re.search(r"(?m)^ratio_err_pct = (\S+)$", output).group(1)) == pytest.approx(0.2, rel=1e-4)


@pytest.mark.parametrize("where", ["environment", "argument"])
def test_post_script_finds_its_folder(tmp_path, where):
    write_table(tmp_path)
    result = post(folder=tmp_path) if where == "environment" else post(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("ratio_err_pct = ") == 1
    assert f"* {CARRAY_PAIR.name}\n" in result.stdout


@pytest.mark.parametrize("changes, says", [
    ({"c_a": -GROUP_FF}, "not positive"),
    ({"cell": "carray_nokit"}, "unknown cell"),
    ({"coupling": (COUPLING_FF, 2 * COUPLING_FF)}, "more than 1 % apart"),
    ({"frequency": 0.0}, "not positive"),
])
def test_post_script_exits_non_zero(tmp_path, changes, says):
    write_table(tmp_path, **changes)
    result = post(folder=tmp_path)
    assert result.returncode != 0
    assert says in result.stderr
    assert "ratio_err_pct" not in result.stdout


def test_post_script_without_a_table_exits_non_zero(tmp_path):
    result = post(str(tmp_path))
    assert result.returncode != 0
    assert "missing" in result.stderr


# the deck

def test_deck_names_the_registered_cell_and_every_key():
    deck = (ROOT / "benches" / "carray.sp").read_text()
    assert set(re.findall(r"\bcarray_u\w+", deck)) == {CARRAY_PAIR.name}
    assert "set num_threads=1" in deck
    for key in carray.KEYS[1:]:
        assert len(re.findall(rf"(?m)^print {key} >> {TABLE}$", deck)) == 1
