import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bustle import params as cells
from bustle.bench.rarray import TABLE, TableError, figures, folder_figures, main, read_table
from bustle.params import CARRAY_PAIR, RARRAY_LADDER, ResistorArray

ROOT = Path(__file__).resolve().parents[1]
LOW = 0.2
STEP = 0.05
CURRENT = 47.5e-6
UNITS = RARRAY_LADDER.units


def ladder(changes=None, taps=None):
    """Tap voltages of 50 mV steps from 0.2 V, with some steps changed (unit: mV) or some taps moved (tap: mV)."""
    steps = np.full(UNITS, STEP)
    for unit, millivolts in (changes or {}).items():
        steps[unit] += 1e-3 * millivolts
    volts = LOW + np.concatenate([[0.0], np.cumsum(steps)])
    for tap, millivolts in (taps or {}).items():
        volts[tap] += 1e-3 * millivolts
    return volts


def table(volts=None, current=f"{CURRENT}", cell=RARRAY_LADDER.name, indices=None):
    """A ladder table as the deck writes it: echo lines, then wrdata's header and rows."""
    volts = ladder() if volts is None else volts
    indices = range(len(volts)) if indices is None else indices
    lines = [f"cell {cell}", f"current {current}", " tap             volts          "]
    lines += [f"{index: .8e} {value: .8e} " for index, value in zip(indices, volts)]
    return "\n".join(lines) + "\n"


def read(text):
    return figures(*read_table(text))


def write(folder, text=None):
    (Path(folder) / TABLE).write_text(table() if text is None else text)


def post(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "bustle.bench.rarray", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


# known steps

def test_known_steps_give_known_figures():
    # unit 3 0.8 mV long, unit 5 0.3 mV and unit 12 0.5 mV short, units 7 and 8 0.1 mV apart either way
    values = read(table(ladder({3: 0.8, 5: -0.3, 12: -0.5, 7: -0.1, 8: 0.1})))
    assert values["ratio_err_pct"] == pytest.approx(100 * (50.1 / 49.9 - 1), rel=1e-6)
    assert values["dnl_max_pct"] == pytest.approx(1.6, rel=1e-6)
    assert values["inl_max_mv"] == pytest.approx(0.8, rel=1e-6)
    assert values["step_mv"] == pytest.approx(50.0, rel=1e-9)
    assert values["current_ua"] == pytest.approx(47.5, rel=1e-9)
    assert values["unit_ohm"] == pytest.approx(0.05 / 47.5e-6, rel=1e-9)


def test_even_ladder_reads_zero():
    values = read(table())
    assert values["ratio_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["dnl_max_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["inl_max_mv"] == pytest.approx(0.0, abs=1e-6)


def test_ratio_is_unit_8_over_unit_7():
    # a long unit 7 reads negative, and units 6 and 9 take no part
    values = read(table(ladder({7: 0.5, 6: 2.0, 9: -2.0})))
    assert values["ratio_err_pct"] == pytest.approx(100 * (50.0 / 50.5 - 1), rel=1e-6)


@pytest.mark.parametrize("ratio, inside", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)],
                         ids=["high_inside", "high_past", "low_inside", "low_past"])
def test_ratio_just_inside_or_just_past_the_row(ratio, inside):
    millivolts = 50 * (ratio - 1)
    values = read(table(ladder({8: millivolts})))
    assert values["ratio_err_pct"] == pytest.approx(100 * (ratio - 1), rel=1e-6)
    assert bool(-1 <= values["ratio_err_pct"] <= 1) is inside


def test_mean_step_and_unit_from_a_scaled_ladder():
    # the whole ladder 10 % long and the current 10 % up leave the unit alone
    volts = LOW + 1.1 * (ladder() - LOW)
    values = read(table(volts, current=f"{1.1 * CURRENT}"))
    assert values["step_mv"] == pytest.approx(55.0, rel=1e-9)
    assert values["unit_ohm"] == pytest.approx(0.05 / 47.5e-6, rel=1e-9)
    assert values["ratio_err_pct"] == pytest.approx(0.0, abs=1e-6)


# the largest of either sign, wherever it lies

@pytest.mark.parametrize("first, last", [(0.6, -0.4), (-0.6, 0.4), (0.4, -0.6), (-0.4, 0.6)],
                         ids=["positive_first", "negative_first", "negative_last", "positive_last"])
def test_dnl_picks_the_largest_magnitude(first, last):
    values = read(table(ladder({0: first, UNITS - 1: last})))
    mean = (800 + first + last) / UNITS
    larger = first if abs(first) > abs(last) else last
    assert values["dnl_max_pct"] == pytest.approx(100 * ((50 + larger) / mean - 1), rel=1e-6)
    assert np.sign(values["dnl_max_pct"]) == np.sign(larger)


@pytest.mark.parametrize("first, last", [(0.6, -0.4), (-0.6, 0.4), (0.4, -0.6), (-0.4, 0.6)],
                         ids=["positive_first", "negative_first", "negative_last", "positive_last"])
def test_inl_picks_the_largest_magnitude(first, last):
    values = read(table(ladder(taps={1: first, UNITS - 1: last})))
    larger = first if abs(first) > abs(last) else last
    assert values["inl_max_mv"] == pytest.approx(larger, rel=1e-6)


def test_inl_is_taken_from_the_line_through_the_ends():
    # a ladder bowed by 0.3 mV in the middle and stretched by 5 %, which the line follows
    volts = LOW + 1.05 * (ladder(taps={8: -0.3}) - LOW)
    values = read(table(volts))
    assert values["inl_max_mv"] == pytest.approx(-0.315, rel=1e-6)
    assert values["step_mv"] == pytest.approx(52.5, rel=1e-9)


# bad tables

GOOD = table()


@pytest.mark.parametrize("text, says", [
    ("", "lacks"),
    (GOOD.replace(f"cell {RARRAY_LADDER.name}\n", ""), "lacks"),
    (GOOD.replace(f"current {CURRENT}\n", ""), "lacks"),
    (GOOD.replace(" tap             volts          \n", ""), "cannot read"),
    (GOOD.replace("volts", "v(t0)"), "header"),
    (GOOD.replace(f"current {CURRENT}\n", f"current {CURRENT}\ncurrent {CURRENT}\n"), "current given twice"),
    (f"cell {RARRAY_LADDER.name}\n" + GOOD, "cell given twice"),
    (GOOD + "garbage\n", "cannot read"),
    (GOOD.replace(f"current {CURRENT}", f"current {CURRENT}A"), "cannot read"),
    (GOOD.replace(f"current {CURRENT}", "current nan"), "not a finite"),
    (GOOD.replace(f"current {CURRENT}", "current"), "cannot read"),
    (GOOD.replace(" 4.00000000e-01 ", " inf ", 1), "not a finite"),
    (GOOD.replace(" 4.00000000e-01 ", " NaN ", 1), "not a finite"),
    (GOOD.replace(" 4.00000000e-01 ", " 0.4v ", 1), "cannot read"),
    (GOOD.replace(" 4.00000000e-01 ", " 4.00000000e-01 0.1 ", 1), "cannot read"),
    (GOOD.replace(" 4.00000000e-01 ", " ", 1), "cannot read"),
    (GOOD.replace(" 4.00000000e+00 ", " 4.50000000e+00 ", 1), "not a tap number"),
    (GOOD.replace(" 0.00000000e+00 ", "-1.00000000e+00 ", 1), "not a tap number"),
    (GOOD.replace(f"current {CURRENT}", "current 0"), "not positive"),
    (GOOD.replace(f"current {CURRENT}", f"current -{CURRENT}"), "not positive"),
    (GOOD.replace(f"cell {RARRAY_LADDER.name}", "cell rarray_nokit"), "unknown cell"),
    (GOOD.replace(f"cell {RARRAY_LADDER.name}", f"cell {CARRAY_PAIR.name}"), "not a series resistor array"),
], ids=["empty", "no_cell", "no_current", "no_header", "other_header", "current_twice", "cell_twice", "garbage",
        "current_unit", "current_nan", "current_missing", "tap_inf", "tap_nan", "tap_word", "three_columns",
        "one_column", "tap_fraction", "tap_negative", "current_zero", "current_negative", "unknown_cell",
        "capacitor_array"])
def test_garbled_table_fails(text, says):
    with pytest.raises(TableError, match=says):
        read_table(text)


@pytest.mark.parametrize("tap", [0, 8, UNITS])
def test_missing_tap_fails(tap):
    volts = ladder()
    indices = [index for index in range(UNITS + 1) if index != tap]
    with pytest.raises(TableError, match=f"taps t{tap} missing"):
        read_table(table(volts[indices], indices=indices))


@pytest.mark.parametrize("tap", [0, 8, UNITS])
def test_repeated_tap_fails(tap):
    volts = ladder()
    indices = [*range(UNITS + 1), tap]
    with pytest.raises(TableError, match=f"tap t{tap} given twice"):
        read_table(table(np.append(volts, volts[tap]), indices=indices))


def test_tap_past_the_last_unit_fails():
    volts = np.append(ladder(), 1.05)
    with pytest.raises(TableError, match=f"t{UNITS + 1} lie past the {UNITS} units"):
        read_table(table(volts))


def test_tap_count_follows_the_cell(monkeypatch):
    # an eight-unit ladder of the same name takes nine taps, not seventeen
    monkeypatch.setitem(cells.CELLS, RARRAY_LADDER.name, ResistorArray(units=8))
    with pytest.raises(TableError, match="t9, .* lie past the 8 units"):
        read_table(table())
    params, current, volts = read_table(table(ladder()[:9]))
    assert len(volts) == 9


def test_parallel_array_fails(monkeypatch):
    monkeypatch.setitem(cells.CELLS, RARRAY_LADDER.name, ResistorArray(connection="parallel"))
    with pytest.raises(TableError, match="not a series resistor array"):
        read_table(table())


@pytest.mark.parametrize("order", ["swapped", "level", "descending", "first_above", "last_below"])
def test_taps_out_of_order_fail(order):
    volts = ladder()
    says = "does not rise"
    if order == "swapped":
        volts[[8, 9]] = volts[[9, 8]]
    elif order == "level":
        volts[9] = volts[8]
    elif order == "descending":
        volts = volts[::-1].copy()
    elif order == "first_above":
        volts[0] = volts[1] + 1e-3
    else:
        volts[-1] = volts[-2] - 1e-3
    with pytest.raises(TableError, match=says):
        read_table(table(volts))


def test_rows_in_any_order_read_by_their_tap():
    # wrdata writes them in order, but the tap number, not the row, names the tap
    volts = ladder({8: 0.2})
    order = np.arange(UNITS + 1)[::-1]
    assert read(table(volts[order], indices=order)) == read(table(volts))


# the post script over a folder

def test_main_prints_each_figure_once(tmp_path, capsys):
    write(tmp_path, table(ladder({8: 0.25})))
    main(tmp_path)
    output = capsys.readouterr().out
    assert re.findall(r"(?m)^\* (\S+)$", output) == [RARRAY_LADDER.name]
    for name in ["ratio_err_pct", "dnl_max_pct", "inl_max_mv", "step_mv", "current_ua", "unit_ohm"]:
        assert len(re.findall(rf"(?m)^{name} = \S+$", output)) == 1
    assert re.search(r"(?m)^ratio_err_pct = 0\.5$", output)
    assert re.search(r"(?m)^current_ua = 47\.5$", output)


def test_rounded_zero_is_printed_without_its_sign(tmp_path, capsys):
    # 1 nV off in the middle, as a run without mismatch writes
    write(tmp_path, table(ladder(taps={8: -1e-6})))
    main(tmp_path)
    output = capsys.readouterr().out
    assert re.search(r"(?m)^ratio_err_pct = 0$", output)
    assert re.search(r"(?m)^inl_max_mv = 0$", output)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match=f"{TABLE} missing"):
        folder_figures(tmp_path)


def test_folder_error_names_the_table(tmp_path):
    write(tmp_path, GOOD.replace(" 4.00000000e-01 ", " x ", 1))
    with pytest.raises(TableError, match=f"{TABLE}: line"):
        folder_figures(tmp_path)


@pytest.mark.parametrize("garble, says", [
    ((" 4.00000000e-01 ", " 4.0e-01x "), "cannot read"),
    ((f"cell {RARRAY_LADDER.name}", "cell rarray_nokit"), "unknown cell"),
    ((f"current {CURRENT}", "current -1e-6"), "not positive"),
    ((" 1.60000000e+01  1.00000000e+00 \n", ""), "t16 missing"),
])
def test_post_script_exits_non_zero(tmp_path, garble, says):
    assert garble[0] in GOOD
    write(tmp_path, GOOD.replace(*garble, 1))
    result = post(folder=tmp_path)
    assert result.returncode != 0
    assert says in result.stderr
    assert "ratio_err_pct" not in result.stdout


def test_post_script_without_a_table_exits_non_zero(tmp_path):
    result = post(folder=tmp_path)
    assert result.returncode != 0
    assert f"{TABLE} missing" in result.stderr


@pytest.mark.parametrize("where", ["environment", "argument"])
def test_post_script_finds_its_folder(tmp_path, where):
    write(tmp_path)
    result = post(folder=tmp_path) if where == "environment" else post(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("ratio_err_pct = ") == 1
    assert result.stdout.startswith(f"* {RARRAY_LADDER.name}\n")


def test_deck_wires_every_port_in_order():
    deck = (ROOT / "benches" / "rarray.sp").read_text()
    instances = re.findall(rf"(?m)^x\w+ (.*) {RARRAY_LADDER.name}$", deck)
    assert instances == [" ".join(RARRAY_LADDER.ports)]
    assert re.search(r"(?m)^let current = -i\(vhigh\)$", deck)
    assert re.search(r"(?m)^vhigh t16 0 \{vhigh\}$", deck) and re.search(r"(?m)^vlow t0 0 \{vlow\}$", deck)
    probes = re.search(r"(?m)^compose volts values (.*)$", deck).group(1).split()
    assert probes == [f"v({tap})" for tap in RARRAY_LADDER.taps]
