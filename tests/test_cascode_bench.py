import os
import re
import subprocess
from contextlib import nullcontext
from pathlib import Path

import numpy as np
import pytest

from bustle.bench.cascode import (MIN_POINTS, TableError, cell_figures, conductance, folder_figures, main,
                                  ordered_sweep, read_table, window)
from bustle.bench.mirror import BAND
from bustle.params import CASCODE_N, CASCODE_P

ROOT = Path(__file__).resolve().parents[1]
CELLS = {"n": CASCODE_N, "p": CASCODE_P}
MIDS = {"n": 0.32, "p": 0.885}
OUT = 0.6
CURRENT = 92e-6
STACK_GRID = np.round(OUT - 0.05 + 0.01 * np.arange(11), 6)
LOWER_GRID = np.round(-0.01 + 0.002 * np.arange(11), 6)
WINDOW_GRID = np.round(0.01 * np.arange(121), 6)
VDD = 1.2
HEADROOM = 0.43
COLUMNS = {"n": "sink", "p": "source"}


def table(polarity="n", cell=None, vdd="1.2", out=f"{OUT}", mid=None):
    cell = cell or CELLS[polarity].name
    mid = mid or f"{MIDS[polarity]}"
    return f"cell {cell}\nvdd {vdd}\nout {out}\nmid {mid}\n"


def sweep(voltages, currents, column="sink", mids=None):
    """A wrdata sweep of one current column, with a mid column beside it where mids are given."""
    if mids is None:
        lines = [f" v-sweep           {column}"]
        lines += [f" {volts: .10e} {amps: .10e} " for volts, amps in zip(voltages, currents)]
    else:
        lines = [f" v-sweep           {column}              mid"]
        lines += [f" {volts: .10e} {amps: .10e} {mid: .10e} " for volts, amps, mid in zip(voltages, currents, mids)]
    return "\n".join(lines) + "\n"


def line(voltages, centre, kohm, polarity="n", current=CURRENT):
    """Current of a source of kohm around centre, rising with the headroom from the cell's own rail."""
    sign = 1 if polarity == "n" else -1
    return current + sign * (np.asarray(voltages) - centre) / (kohm * 1e3)


def knee(edge, polarity="n", voltages=WINDOW_GRID):
    """Flat current that falls over the last 50 mV toward the cell's own rail and is exactly 1 % low at edge."""
    headroom = np.asarray(voltages) - edge if polarity == "n" else edge - np.asarray(voltages)
    return CURRENT * (1 - 0.2 * np.maximum(0, 0.05 - headroom))


def edge_at(headroom, polarity):
    return headroom if polarity == "n" else VDD - headroom


def stack_mids(polarity="n", rout=400.0, ro=20.0):
    """mid along the stack's sweep when the lower device in the stack has ro: it moves by ro / rout of out."""
    return MIDS[polarity] + (STACK_GRID - OUT) * ro / rout


def texts(polarity="n", rout=400.0, ro=20.0, lower_current=CURRENT, headroom=HEADROOM, alone=None):
    """Tables of one stack; ro is the lower device's in the stack and alone the lone instance's (ro if None)."""
    column = COLUMNS[polarity]
    alone = ro if alone is None else alone
    return (table(polarity),
            sweep(STACK_GRID, line(STACK_GRID, OUT, rout, polarity), column, stack_mids(polarity, rout, ro)),
            sweep(LOWER_GRID, line(LOWER_GRID, 0.0, alone, polarity, lower_current), column),
            sweep(WINDOW_GRID, knee(edge_at(headroom, polarity), polarity), column))


def write_tables(folder, rout=None, ro=None, headroom=None):
    """Both stacks' tables in folder; rout and ro in kohm and the window's headroom in V, by polarity."""
    rout = rout or {"n": 400.0, "p": 300.0}
    ro = ro or {"n": 20.0, "p": 20.0}
    headroom = headroom or {"n": HEADROOM, "p": HEADROOM}
    for polarity in CELLS:
        for kind, text in zip(("cascode", "stack", "lower", "window"),
                              texts(polarity, rout[polarity], ro[polarity], headroom=headroom[polarity])):
            (Path(folder) / f"{kind}_{polarity}.txt").write_text(text)


def stack_sweep(voltages, currents):
    return ordered_sweep(sweep(voltages, currents), "sink", OUT)


def outcome(fails, says):
    return pytest.raises(TableError, match=says) if fails else nullcontext()


def post(*arguments, folder=None):
    """The post script as signoff starts it, with the folder in SIGNOFF_DIR or else in its arguments."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "bustle.bench.cascode", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


# known slopes

@pytest.mark.parametrize("polarity", ["n", "p"])
def test_known_slopes_give_their_ratio(polarity):
    # the lone instance at 25 kOhm and 5 % more current: the ratio comes from the lower device in the stack
    cell, values = cell_figures(*texts(polarity, rout=400.0, ro=20.0, alone=25.0, lower_current=CURRENT * 1.05))
    assert cell == CELLS[polarity].name
    assert values["rout_gain"] == pytest.approx(20.0, rel=1e-6)
    assert values[f"rout_{polarity}_kohm"] == pytest.approx(400.0, rel=1e-6)
    assert values[f"ro_lower_{polarity}_kohm"] == pytest.approx(20.0, rel=1e-6)
    assert values[f"current_{polarity}_ua"] == pytest.approx(92.0, rel=1e-6)
    assert values[f"ro_alone_{polarity}_kohm"] == pytest.approx(25.0, rel=1e-6)
    assert values[f"current_alone_{polarity}_ua"] == pytest.approx(96.6, rel=1e-6)
    assert values[f"mid_{polarity}_v"] == MIDS[polarity]


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("alone", [10.0, 40.0])
def test_lone_instance_leaves_the_ratio_alone(polarity, alone):
    # the lone instance's slope at half and twice the stack's lower device, each way round
    values = cell_figures(*texts(polarity, rout=300.0, ro=20.0, alone=alone))[1]
    assert values["rout_gain"] == pytest.approx(15.0, rel=1e-6)
    assert values[f"ro_alone_{polarity}_kohm"] == pytest.approx(alone, rel=1e-6)


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("scale", [0.9429, 1.0567], ids=["low", "high"])
def test_lone_instance_at_a_mismatch_current_still_reads(polarity, scale):
    # -5.7 % and +5.7 %, the lone device's current against the stack's in the sample that the 300-sample
    # run of the issue quotes (9.29e-05 against 8.766e-05 A), which the old 1 % match check failed
    values = cell_figures(*texts(polarity, lower_current=CURRENT * scale))[1]
    assert values["rout_gain"] == pytest.approx(20.0, rel=1e-6)
    assert values[f"current_alone_{polarity}_ua"] == pytest.approx(92.0 * scale, rel=1e-6)


def test_slope_is_fitted_over_the_whole_sweep():
    # 1 uA too much at the last point only: the least-squares slope moves by 1 uA * 0.05 V / 0.011 V2
    currents = line(STACK_GRID, OUT, 400.0)
    currents[-1] += 1e-6
    expected = 1 / 400e3 + 1e-6 * 0.05 / 0.011
    assert conductance(*stack_sweep(STACK_GRID, currents), "n") == pytest.approx(expected, rel=1e-6)


def test_curvature_even_about_the_centre_leaves_the_slope():
    currents = line(STACK_GRID, OUT, 400.0) + 1e-4 * (STACK_GRID - OUT) ** 2
    assert conductance(*stack_sweep(STACK_GRID, currents), "n") == pytest.approx(1 / 400e3, rel=1e-6)


@pytest.mark.parametrize("rout, gain", [(199.8, 9.99), (200.2, 10.01)])
def test_gain_at_the_limit(rout, gain):
    cell, values = cell_figures(*texts("n", rout=rout, ro=20.0))
    assert values["rout_gain"] == pytest.approx(gain, rel=1e-6)
    assert (values["rout_gain"] >= 10) is (rout >= 200.0)


# length and straddle of each sweep

@pytest.mark.parametrize("points, fails", [(MIN_POINTS, False), (MIN_POINTS - 1, True)])
def test_too_few_points(points, fails):
    voltages = np.round(OUT - 0.02 + 0.04 * np.arange(points) / (points - 1), 6)
    with outcome(fails, "fewer"):
        stack_sweep(voltages, line(voltages, OUT, 400.0))


@pytest.mark.parametrize("voltages, fails", [
    (STACK_GRID[STACK_GRID <= OUT], True),
    (np.append(STACK_GRID[STACK_GRID < OUT], OUT + 1e-6), False),
    (STACK_GRID[STACK_GRID >= OUT], True),
    (np.insert(STACK_GRID[STACK_GRID > OUT], 0, OUT - 1e-6), False),
], ids=["ends_at_centre", "ends_past_centre", "starts_at_centre", "starts_before_centre"])
def test_sweep_must_straddle_its_centre(voltages, fails):
    with outcome(fails, "straddle"):
        stack_sweep(voltages, line(voltages, OUT, 400.0))


def test_lower_sweep_straddles_zero_offset():
    stack, lower, edges = texts("n")[1:]
    half = sweep(LOWER_GRID[LOWER_GRID >= 0], line(LOWER_GRID[LOWER_GRID >= 0], 0.0, 20.0))
    with pytest.raises(TableError, match="lower device alone: .*straddle"):
        cell_figures(table("n"), stack, half, edges)


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("shift, fails", [(0.0, False), (0.0024, False), (0.0026, True), (-0.0026, True)],
                         ids=["centred", "just_inside", "above", "below"])
def test_mid_column_must_straddle_the_bias_point(polarity, shift, fails):
    # mid spans +-2.5 mV around the bias point at 400 and 20 kOhm, so a shift past 2.5 mV leaves it outside
    stack = sweep(STACK_GRID, line(STACK_GRID, OUT, 400.0, polarity), COLUMNS[polarity],
                  stack_mids(polarity) + shift)
    good = texts(polarity)
    with outcome(fails, "lower device in the stack: .*does not straddle the bias point"):
        cell_figures(good[0], stack, *good[2:])


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_stack_without_its_mid_column_fails(polarity):
    good = texts(polarity)
    stack = sweep(STACK_GRID, line(STACK_GRID, OUT, 400.0, polarity), COLUMNS[polarity])
    with pytest.raises(TableError, match="stack: line 1: header .* is not 'v-sweep .* mid'"):
        cell_figures(good[0], stack, *good[2:])


@pytest.mark.parametrize("garble", ["nan", "0.32x", "", "0.32 0.33"], ids=["nan", "word", "missing", "extra"])
def test_garbled_mid_column_fails(garble):
    good = texts("n")
    lines = good[1].splitlines()
    words = lines[3].split()
    lines[3] = " ".join(words[:2] + ([garble] if garble else []))
    with pytest.raises(TableError, match="stack: line 4"):
        cell_figures(good[0], "\n".join(lines) + "\n", *good[2:])


# currents and slopes

@pytest.mark.parametrize("polarity", ["n", "p"])
def test_current_in_the_wrong_direction_fails(polarity):
    column = "sink" if polarity == "n" else "source"
    currents = -line(STACK_GRID, OUT, 400.0, polarity)
    with pytest.raises(TableError, match="direction"):
        ordered_sweep(sweep(STACK_GRID, currents, column), column, OUT)


@pytest.mark.parametrize("index", [0, -1])
def test_one_point_in_the_wrong_direction_fails_at_either_end(index):
    currents = line(STACK_GRID, OUT, 400.0)
    currents[index] = -1e-9
    with pytest.raises(TableError, match=f"current at {STACK_GRID[index]:g} V"):
        stack_sweep(STACK_GRID, currents)


@pytest.mark.parametrize("kohm", [-400.0, np.inf], ids=["falling", "flat"])
@pytest.mark.parametrize("which", ["stack", "lower device alone"])
def test_zero_or_negative_slope_fails(kohm, which):
    good = texts("n")
    stack = sweep(STACK_GRID, line(STACK_GRID, OUT, kohm), "sink", stack_mids())
    lower = sweep(LOWER_GRID, line(LOWER_GRID, 0.0, kohm), "sink")
    stack, lower = (stack, good[2]) if which == "stack" else (good[1], lower)
    with pytest.raises(TableError, match=f"{which}: slope .* not positive"):
        cell_figures(table("n"), stack, lower, good[3])


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_mid_moving_against_out_fails(polarity):
    # mid falling as out rises gives the lower device in the stack a negative slope
    good = texts(polarity)
    stack = sweep(STACK_GRID, line(STACK_GRID, OUT, 400.0, polarity), COLUMNS[polarity],
                  2 * MIDS[polarity] - stack_mids(polarity))
    with pytest.raises(TableError, match="lower device in the stack: slope .* not positive"):
        cell_figures(good[0], stack, *good[2:])


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_slope_against_the_rail_fails(polarity):
    # a p-type table that rises with out, read as p, is a falling source
    other = "p" if polarity == "n" else "n"
    column = "sink" if polarity == "n" else "source"
    voltages, currents = ordered_sweep(sweep(STACK_GRID, line(STACK_GRID, OUT, 400.0, other), column), column, OUT)
    with pytest.raises(TableError, match="not positive"):
        conductance(voltages, currents, polarity)


# output window

def edges(voltages, currents, polarity="n"):
    column = COLUMNS[polarity]
    return window(sweep(voltages, currents, column), column, VDD, polarity)


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("headroom", [0.43, 0.373], ids=["on_a_point", "between_points"])
def test_knee_gives_its_edge_and_headroom(polarity, headroom):
    cell, values = cell_figures(*texts(polarity, headroom=headroom))
    assert values[f"window_{polarity}_v"] == pytest.approx(edge_at(headroom, polarity), abs=1e-9)
    assert values[f"headroom_{polarity}_v"] == pytest.approx(headroom, abs=1e-9)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_curved_knee_is_interpolated_between_the_points_around_it(polarity):
    # deviation growing by e every 30 mV toward the rail, 1 % at 0.4137 V of headroom
    headroom = WINDOW_GRID if polarity == "n" else VDD - WINDOW_GRID
    deviation = 0.01 * np.exp((0.4137 - headroom) / 0.03)
    currents = CURRENT * (1 - deviation)
    relative = np.abs(currents / np.interp(0.6, WINDOW_GRID, currents) - 1)
    outer, inner = np.round([0.41, 0.42], 6) if polarity == "n" else np.round([0.79, 0.78], 6)
    outer_deviation, inner_deviation = (relative[WINDOW_GRID == volts][0] for volts in (outer, inner))
    assert inner_deviation < BAND < outer_deviation
    expected = inner + (BAND - inner_deviation) / (outer_deviation - inner_deviation) * (outer - inner)
    edge, found = edges(WINDOW_GRID, currents, polarity)
    assert edge == pytest.approx(expected, abs=1e-9)
    assert abs(found - 0.4137) < 0.01


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("deviation, inside", [(BAND * 0.99, True), (BAND * 1.01, False)])
def test_one_step_just_inside_or_just_past_the_band(polarity, deviation, inside):
    # every point from 0.3 V of headroom to the rail is off by deviation
    headroom = WINDOW_GRID if polarity == "n" else np.round(VDD - WINDOW_GRID, 6)
    currents = CURRENT * np.where(headroom <= 0.3, 1 - deviation, 1.0)
    edge, found = edges(WINDOW_GRID, currents, polarity)
    expected = 0.0 if inside else 0.31 - 0.01 * BAND / deviation
    assert found == pytest.approx(expected, abs=1e-9)
    assert edge == pytest.approx(edge_at(expected, polarity), abs=1e-9)


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("start", [0.0, 0.2])
def test_sweep_that_never_leaves_the_band_ends_at_the_sweep(polarity, start):
    voltages = WINDOW_GRID[(WINDOW_GRID >= start) & (WINDOW_GRID <= VDD - start)]
    edge, headroom = edges(voltages, np.full(len(voltages), CURRENT), polarity)
    assert edge == pytest.approx(start if polarity == "n" else VDD - start, abs=1e-12)
    assert headroom == pytest.approx(start, abs=1e-12)


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("near, far", [(1.05, 1.02), (1.02, 1.05)], ids=["larger_near", "larger_far"])
def test_excursion_nearest_mid_supply_sets_the_edge(polarity, near, far):
    # out of band at 0.45 V and 0.30 V of headroom and back in band between and beyond
    headroom = WINDOW_GRID if polarity == "n" else np.round(VDD - WINDOW_GRID, 6)
    currents = np.full(len(WINDOW_GRID), CURRENT)
    currents[headroom == 0.45] *= near
    currents[headroom == 0.3] *= far
    found = edges(WINDOW_GRID, currents, polarity)[1]
    assert found == pytest.approx(0.46 - 0.01 * BAND / (near - 1), abs=1e-9)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_far_edge_leaves_the_window_alone(polarity):
    # a knee toward the other rail, as the bench's ideal source gives none but a real one would
    other = "p" if polarity == "n" else "n"
    currents = knee(edge_at(HEADROOM, polarity), polarity) * knee(edge_at(0.2, other), other) / CURRENT
    assert edges(WINDOW_GRID, currents, polarity) == pytest.approx((edge_at(HEADROOM, polarity), HEADROOM))


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_current_through_zero_at_the_rail_reads(polarity):
    # -0.25 nA at the rail, as cascode_hand's schematic run at tt writes for the nmos stack
    currents = knee(edge_at(HEADROOM, polarity), polarity)
    currents[0 if polarity == "n" else -1] = -2.5e-10
    assert edges(WINDOW_GRID, currents, polarity) == pytest.approx((edge_at(HEADROOM, polarity), HEADROOM))


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("reach, fails", [(0.05, True), (0.06, False), (0.0, True), (-0.1, True)])
def test_window_must_reach_past_mid_supply(polarity, reach, fails):
    # the sweep runs from the cell's own rail to reach past VDD/2
    end = 0.6 + reach if polarity == "n" else 0.6 - reach
    voltages = WINDOW_GRID[WINDOW_GRID <= end + 1e-9] if polarity == "n" else WINDOW_GRID[WINDOW_GRID >= end - 1e-9]
    with outcome(fails, "does not reach past"):
        edges(voltages, knee(edge_at(HEADROOM, polarity), polarity, voltages), polarity)


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("current", [0.0, -CURRENT])
def test_window_without_current_at_mid_supply_fails(polarity, current):
    with pytest.raises(TableError, match="not in the cell's own direction"):
        edges(WINDOW_GRID, np.full(len(WINDOW_GRID), current), polarity)


# bad tables

@pytest.mark.parametrize("text", [
    "",
    table().replace("mid 0.32\n", ""),
    table().replace("cell ", "name "),
    table() + "mid 0.33\n",
    table() + "garbage\n",
    table().replace("mid 0.32", "mid 0.32v"),
    table().replace("mid 0.32", "mid nan"),
    table().replace("out 0.6", "out inf"),
    table().replace("out 0.6", "out 0.6 V"),
    table(mid="1.3"),
    table(out="0"),
    table(vdd="0"),
], ids=["empty", "no_mid", "no_cell", "mid_twice", "garbage", "unit", "nan", "inf", "three_words",
        "mid_above_supply", "out_at_rail", "no_supply"])
def test_garbled_table_fails(text):
    with pytest.raises(TableError):
        read_table(text)


def garbled(good, column="sink"):
    other = "source" if column == "sink" else "sink"
    return {
        "empty": "",
        "other_column": good.replace(column, other),
        "no_header": good.split("\n", 1)[1],
        "word": good.replace(" 6.0000000000e-01 ", " six ", 1),
        "three_columns": good.replace(" 6.0000000000e-01 ", " 6.0000000000e-01 1e-6 ", 1),
        "nan": good.replace(" 9.2000000000e-05 ", " nan ", 1),
        "NaN": good.replace(" 9.2000000000e-05 ", " NaN ", 1),
        "inf": good.replace(" 9.2000000000e-05 ", " inf ", 1),
        "garbage": good + "garbage\n",
    }


GOOD = sweep(STACK_GRID, line(STACK_GRID, OUT, 400.0))
GARBLED = garbled(GOOD)


def test_good_sweep_reads():
    voltages, currents = ordered_sweep(GOOD, "sink", OUT)
    assert list(voltages) == list(STACK_GRID)


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_sweep_fails(name):
    with pytest.raises(TableError):
        ordered_sweep(GARBLED[name], "sink", OUT)


def test_repeated_point_fails():
    voltages = np.insert(STACK_GRID, 5, STACK_GRID[5])
    with pytest.raises(TableError, match="twice"):
        stack_sweep(voltages, line(voltages, OUT, 400.0))


@pytest.mark.parametrize("order", ["swapped", "descending"])
def test_unordered_sweep_fails(order):
    voltages = STACK_GRID.copy()
    if order == "swapped":
        voltages[[3, 4]] = voltages[[4, 3]]
    else:
        voltages = voltages[::-1]
    with pytest.raises(TableError, match="ascending"):
        stack_sweep(voltages, line(voltages, OUT, 400.0))


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("name", ["descending", *GARBLED])
def test_garbled_window_fails_the_folder(tmp_path, polarity, name):
    write_tables(tmp_path)
    good = texts(polarity)[3]
    if name == "descending":
        lines = good.splitlines()
        text = "\n".join(lines[:1] + lines[:0:-1]) + "\n"
    else:
        text = garbled(good, COLUMNS[polarity])[name]
    assert text != good
    (tmp_path / f"window_{polarity}.txt").write_text(text)
    with pytest.raises(TableError, match=f"window_{polarity}.txt: window: "):
        folder_figures(tmp_path)


# the post script over a folder

def test_main_prints_both_stacks(tmp_path, capsys):
    write_tables(tmp_path)
    main(tmp_path)
    output = capsys.readouterr().out
    cells = re.findall(r"(?m)^\* (\S+)$", output)
    assert cells == [CASCODE_N.name, CASCODE_P.name]
    gains = [float(value) for value in re.findall(r"(?m)^rout_gain = (\S+)$", output)]
    assert gains == pytest.approx([20.0, 15.0], rel=1e-4)
    assert re.search(r"(?m)^rout_p_kohm = 300$", output)
    assert re.search(r"(?m)^ro_lower_n_kohm = 20$", output)
    assert re.findall(r"(?m)^(window|headroom)_([np])_v = (\S+)$", output) == [
        ("window", "n", "0.43"), ("headroom", "n", "0.43"), ("window", "p", "0.77"), ("headroom", "p", "0.43")]
    assert "window_low" not in output and "window_high" not in output


@pytest.mark.parametrize("first, second", [("n", "p"), ("p", "n")])
def test_either_stack_failing_fails_the_folder(tmp_path, first, second):
    # a falling stack on one side only, each way round
    write_tables(tmp_path, rout={first: -300.0, second: 300.0})
    with pytest.raises(TableError, match=f"stack_{first}.txt"):
        folder_figures(tmp_path)


@pytest.mark.parametrize("name", [f"{kind}_{polarity}.txt" for kind in ("cascode", "stack", "lower", "window")
                                  for polarity in "np"])
def test_missing_file_fails(tmp_path, name):
    write_tables(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(TableError, match=name):
        folder_figures(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        folder_figures(tmp_path)


def test_cell_of_the_other_polarity_fails(tmp_path):
    write_tables(tmp_path)
    (tmp_path / "cascode_n.txt").write_text(table("n", cell=CASCODE_P.name))
    with pytest.raises(TableError, match="not n-type"):
        folder_figures(tmp_path)


def test_unknown_cell_fails(tmp_path):
    write_tables(tmp_path)
    (tmp_path / "cascode_p.txt").write_text(table("p", cell="cascode_nokit"))
    with pytest.raises(KeyError):
        folder_figures(tmp_path)


@pytest.mark.parametrize("name, garble, says", [
    ("lower_p.txt", (" 9.2000000000e-05 ", " 9.2e-05x "), "cannot read"),
    ("cascode_n.txt", ("mid 0.32", "mid"), "cannot read"),
    ("cascode_p.txt", ("cell cascode_p", "cell cascode_nokit"), "unknown cell"),
    ("window_n.txt", (" 9.2000000000e-05 ", " 9.2e-05x "), "cannot read"),
])
def test_post_script_exits_non_zero(tmp_path, name, garble, says):
    write_tables(tmp_path)
    path = tmp_path / name
    path.write_text(path.read_text().replace(*garble, 1))
    result = post(folder=tmp_path)
    assert result.returncode != 0
    assert says in result.stderr
    assert "rout_gain" not in result.stdout


@pytest.mark.parametrize("where", ["environment", "argument"])
def test_post_script_finds_its_folder(tmp_path, where):
    write_tables(tmp_path)
    result = post(folder=tmp_path) if where == "environment" else post(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("rout_gain = ") == 2


def test_deck_names_the_registered_cells():
    deck = (ROOT / "benches" / "cascode.sp").read_text()
    assert set(re.findall(r"\bcascode_[np]_\w+", deck)) == {CASCODE_N.name, CASCODE_P.name}
