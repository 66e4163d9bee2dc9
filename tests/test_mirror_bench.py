import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bustle.bench.mirror import TableError, cell_figures, compliance, figures, main, read_sweep, read_table
from bustle.params import TRIM_MIRROR_N, TRIM_MIRROR_P

ROOT = Path(__file__).resolve().parents[1]
LSB = 50e-6 * TRIM_MIRROR_N.ratio
VDD = 1.2
FULLSCALE = LSB * (TRIM_MIRROR_N.fixed_units + 7)
GRID = np.round(np.arange(0, 241) * 0.005, 6)


def table(currents, cell=TRIM_MIRROR_N.name, iref="5e-05", vdd="1.2"):
    lines = [f"iref {iref}", f"vdd {vdd}", f"cell {cell}"]
    lines += [f"code {code} {current!r}" for code, current in currents]
    return "\n".join(lines) + "\n"


def ideal(steps=None):
    steps = steps or [1.0] * 7
    current = LSB * TRIM_MIRROR_N.fixed_units
    rows = [(0, current)]
    for code, step in enumerate(steps, 1):
        current += step * LSB
        rows.append((code, current))
    return rows


def measure(rows):
    iref, vdd, cell, currents = read_table(table(rows))
    return figures(iref, TRIM_MIRROR_N, currents)


def sweep(voltages, currents, column="sink"):
    lines = [f" v-sweep         {column}"]
    lines += [f" {volts:.8e} {amps:.8e} " for volts, amps in zip(voltages, currents)]
    return "\n".join(lines) + "\n"


def window(voltages, currents, polarity="n"):
    column = "sink" if polarity == "n" else "source"
    volts, amps = read_sweep(sweep(voltages, currents, column), column)
    return compliance(volts, amps, VDD, polarity)


def knee_low(edge, voltages=GRID):
    """Flat current that falls below edge + 50 mV and is exactly 1 % low at edge."""
    return FULLSCALE * (1 - 0.2 * np.maximum(0, edge + 0.05 - voltages))


def knee_high(edge, voltages=GRID):
    return FULLSCALE * (1 - 0.2 * np.maximum(0, voltages - (edge - 0.05)))


# arithmetic of the code table

def test_ideal_mirror_gives_unit_steps_and_no_error():
    values = measure(ideal())
    assert values["step_min_lsb"] == pytest.approx(1.0)
    assert values["step_max_lsb"] == pytest.approx(1.0)
    assert values["fullscale_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_table_order_does_not_matter():
    rows = ideal([1.0, 0.8, 1.0, 1.2, 1.0, 1.0, 1.0])
    assert measure(rows) == measure(rows[::-1])


@pytest.mark.parametrize("position", [0, 6])
def test_smallest_and_largest_step_found_at_either_end(position):
    small = [1.0] * 7
    small[position] = 0.7
    small[6 - position] = 1.3
    values = measure(ideal(small))
    assert values["step_min_lsb"] == pytest.approx(0.7)
    assert values["step_max_lsb"] == pytest.approx(1.3)


@pytest.mark.parametrize("step, inside", [(0.501, True), (0.499, False)])
def test_step_min_at_the_limit(step, inside):
    steps = [1.0] * 7
    steps[3] = step
    assert (measure(ideal(steps))["step_min_lsb"] >= 0.5) is inside


@pytest.mark.parametrize("step, inside", [(1.499, True), (1.501, False)])
def test_step_max_at_the_limit(step, inside):
    steps = [1.0] * 7
    steps[3] = step
    assert (measure(ideal(steps))["step_max_lsb"] <= 1.5) is inside


@pytest.mark.parametrize("scale, inside", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_fullscale_at_the_limits(scale, inside):
    rows = [(code, current * scale) for code, current in ideal()]
    assert (abs(measure(rows)["fullscale_err_pct"]) <= 5) is inside


def test_fullscale_hand_value():
    # 50 uA into 2 fingers, 15 units of 8 fingers at code 7: 3.0 mA
    rows = ideal()
    rows[-1] = (7, 2.97e-3)
    assert measure(rows)["fullscale_err_pct"] == pytest.approx(-1.0)


def test_falling_current_reads_as_negative_step():
    rows = ideal()
    rows[4] = (4, rows[3][1] - 0.1 * LSB)
    assert measure(rows)["step_min_lsb"] < 0


# bad code tables

@pytest.mark.parametrize("text", [
    "",
    "iref 5e-05\ncode 0 1e-3\n",
    "cell x\ncode 0 1e-3\n",
    table(ideal()).replace("vdd 1.2\n", ""),
    table(ideal()).replace("code 3 ", "code three "),
    table(ideal()).replace("code 5 ", "code 5 1e-3 "),
    table(ideal()) + "garbage\n",
    table(ideal()) + "code 2 1e-3\n",
    table(ideal(), iref="0"),
    table(ideal(), iref="nan5"),
    table(ideal(), iref="nan"),
    table(ideal(), vdd="0"),
    table(ideal()).replace("code 6 ", "code 6 inf\ncode 9 "),
])
def test_garbled_table_fails(text):
    with pytest.raises(TableError):
        iref, vdd, cell, currents = read_table(text)
        figures(iref, TRIM_MIRROR_N, currents)


@pytest.mark.parametrize("drop", [0, 4, 7])
def test_missing_code_fails(drop):
    rows = [row for row in ideal() if row[0] != drop]
    iref, vdd, cell, currents = read_table(table(rows))
    with pytest.raises(TableError, match="missing"):
        figures(iref, TRIM_MIRROR_N, currents)


def test_code_out_of_range_fails():
    iref, vdd, cell, currents = read_table(table(ideal() + [(8, 4e-3)]))
    with pytest.raises(TableError, match="out of range"):
        figures(iref, TRIM_MIRROR_N, currents)


# window and rout

@pytest.mark.parametrize("polarity", ["n", "p"])
def test_sweep_order_does_not_matter(polarity):
    currents = knee_low(0.32) * (1 + 0.01 * (GRID - 0.6)) * (1 - 0.3 * np.maximum(0, GRID - 0.95))
    forward = window(GRID, currents, polarity)
    backward = window(GRID[::-1], currents[::-1], polarity)
    shuffled = np.random.default_rng(7).permutation(len(GRID))
    assert forward == backward == window(GRID[shuffled], currents[shuffled], polarity)
    assert 0.3 < forward["window_low"] < 0.36
    assert 0.95 < forward["window_high"] < 1.0


@pytest.mark.parametrize("polarity, limit, inside", [
    ("n", 0.449, True), ("n", 0.451, False), ("p", 0.299, True), ("p", 0.301, False)])
def test_window_low_edge_at_the_limit(polarity, limit, inside):
    low = window(GRID, knee_low(limit), polarity)["window_low"]
    assert low == pytest.approx(limit, abs=1e-7)
    bound = 0.45 if polarity == "n" else 0.3
    assert bool(low <= bound) is inside


@pytest.mark.parametrize("polarity, limit, inside", [
    ("n", 0.901, True), ("n", 0.899, False), ("p", 0.751, True), ("p", 0.749, False)])
def test_window_high_edge_at_the_limit(polarity, limit, inside):
    high = window(GRID, knee_high(limit), polarity)["window_high"]
    assert high == pytest.approx(limit, abs=1e-7)
    bound = 0.9 if polarity == "n" else 0.75
    assert bool(high >= bound) is inside


def test_window_stops_at_the_first_excursion_from_the_middle():
    # out of band at 0.50 V and 0.80 V, back in band beyond both
    currents = np.full(len(GRID), FULLSCALE)
    currents[GRID == 0.5] *= 1.03
    currents[GRID == 0.8] *= 0.98
    currents[GRID == 0.3] *= 1.05
    values = window(GRID, currents)
    assert values["window_low"] == pytest.approx(0.505 - 0.005 / 3)
    assert values["window_high"] == pytest.approx(0.795 + 0.005 / 2)


def test_middle_current_is_interpolated_at_half_the_supply():
    # no point at 0.6 V, and a current that rises by 1 uA per mV
    voltages = np.round(0.0025 + np.arange(0, 240) * 0.005, 6)
    currents = FULLSCALE + 1e-3 * (voltages - 0.6)
    values = window(voltages, currents)
    assert values["middle_current"] == pytest.approx(FULLSCALE, rel=1e-9)
    assert values["window_high"] == pytest.approx(0.6 + 0.01 * FULLSCALE / 1e-3, abs=1e-7)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_flat_table_has_infinite_rout_and_the_whole_sweep(polarity):
    values = window(GRID, np.full(len(GRID), FULLSCALE), polarity)
    assert values["rout"] == math.inf
    assert values["window_low"] == 0
    assert values["window_high"] == pytest.approx(VDD)
    assert f"{values['rout']:.5g}" == "inf"


@pytest.mark.parametrize("polarity, sign", [("n", 1), ("p", -1)])
def test_rout_of_a_real_source_is_positive(polarity, sign):
    # 30 uA more per volt of headroom: 33.3 kohm
    currents = FULLSCALE + sign * 30e-6 * (GRID - 0.6)
    assert window(GRID, currents, polarity)["rout"] == pytest.approx(1 / 30e-6 / 1e3, rel=1e-6)


@pytest.mark.parametrize("polarity, sign", [("n", -1), ("p", 1)])
def test_falling_table_gives_negative_rout(polarity, sign):
    currents = FULLSCALE + sign * 30e-6 * (GRID - 0.6)
    assert window(GRID, currents, polarity)["rout"] == pytest.approx(-1 / 30e-6 / 1e3, rel=1e-6)


def test_rout_fits_only_the_points_around_the_middle():
    currents = FULLSCALE + 30e-6 * (GRID - 0.6) + 1e-3 * np.maximum(0, np.abs(GRID - 0.6) - 0.0501)
    assert window(GRID, currents)["rout"] == pytest.approx(1 / 30e-6 / 1e3, rel=1e-6)


# bad sweeps

GOOD = sweep(GRID, np.full(len(GRID), FULLSCALE))


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace(" v-sweep         sink", " v-sweep         source"),
    GOOD.replace(" v-sweep         sink\n", ""),
    GOOD.replace("6.00000000e-01 ", "6.00000000e-01 0.5 ", 1),
    GOOD.replace("6.00000000e-01 ", "six ", 1),
    GOOD.replace("6.05000000e-01 ", "6.00000000e-01 ", 1),
    GOOD.replace("3.00000000e-03 ", "nan ", 1),
    GOOD.replace("3.00000000e-03 ", "-inf ", 1),
    GOOD + "garbage\n",
])
def test_garbled_sweep_fails(text):
    with pytest.raises(TableError):
        volts, amps = read_sweep(text, "sink")
        compliance(volts, amps, VDD, "n")


@pytest.mark.parametrize("voltages", [
    GRID[(GRID > 0.55) & (GRID <= 1.0)],
    GRID[(GRID >= 0.55 - 1e-9) & (GRID <= 1.0)],
    GRID[GRID < 0.65],
    GRID[GRID <= 0.65 + 1e-9],
    np.round(0.015 + np.arange(0, 40) * 0.03, 6),
    np.round(np.arange(0, 31) * 0.04, 6),
], ids=["above_low_end", "at_low_end", "below_high_end", "at_high_end", "4_points", "3_points"])
def test_sweep_too_short_around_the_middle_fails(voltages):
    with pytest.raises(TableError, match="sweep"):
        window(voltages, np.full(len(voltages), FULLSCALE))


def test_five_points_around_the_middle_are_enough():
    voltages = np.round(np.arange(0, 61) * 0.02, 6)
    assert window(voltages, np.full(len(voltages), FULLSCALE))["rout"] == math.inf


def test_current_in_the_wrong_direction_fails():
    with pytest.raises(TableError, match="direction"):
        window(GRID, np.full(len(GRID), -FULLSCALE))


# post script on files

def test_post_script_without_tables_fails(tmp_path):
    with pytest.raises(SystemExit):
        main(tmp_path)


def test_post_script_with_unknown_cell_fails(tmp_path):
    (tmp_path / "mirror_n.txt").write_text(table(ideal(), cell="trimmirror_nokit"))
    (tmp_path / "sweep_n.txt").write_text(GOOD)
    with pytest.raises(KeyError):
        main(tmp_path)


def test_post_script_without_a_sweep_fails(tmp_path):
    (tmp_path / "mirror_n.txt").write_text(table(ideal()))
    with pytest.raises(TableError, match="no sweep"):
        main(tmp_path)


def test_post_script_with_a_garbled_sweep_exits_non_zero(tmp_path):
    (tmp_path / "mirror_n.txt").write_text(table(ideal()))
    (tmp_path / "sweep_n.txt").write_text(GOOD.replace("3.00000000e-03 ", "3.0e-03x ", 1))
    result = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "bustle.bench.mirror"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "sweep_n.txt" in result.stderr and "cannot read" in result.stderr


def test_post_script_names_each_polarity(tmp_path):
    (tmp_path / "mirror_p.txt").write_text(table(ideal(), cell=TRIM_MIRROR_P.name))
    (tmp_path / "sweep_p.txt").write_text(GOOD.replace("sink", "source"))
    cell, values = cell_figures((tmp_path / "mirror_p.txt").read_text(), (tmp_path / "sweep_p.txt").read_text())
    assert cell == TRIM_MIRROR_P.name
    assert set(values) == {"step_min_lsb", "step_max_lsb", "fullscale_err_pct", "fullscale_p_ma",
                           "fullscale_err_p_pct", "window_low_p_v", "window_high_p_v", "rout_p_kohm"}
    assert values["fullscale_p_ma"] == pytest.approx(3.0)


@pytest.mark.parametrize("scale", [0.94, 1.06])
def test_fullscale_error_is_named_by_polarity_too(scale):
    # 6 % low and high, past the stretch limit each way, under both names
    for params in (TRIM_MIRROR_N, TRIM_MIRROR_P):
        column = "sink" if params.polarity == "n" else "source"
        rows = [(code, current * scale) for code, current in ideal()]
        cell, values = cell_figures(table(rows, cell=params.name), GOOD.replace("sink", column))
        assert values["fullscale_err_pct"] == pytest.approx(100 * (scale - 1))
        assert values[f"fullscale_err_{params.polarity}_pct"] == values["fullscale_err_pct"]


# the deck itself, on ideal stand-ins

def test_deck_names_the_registered_cells():
    deck = (ROOT / "benches" / "mirror.sp").read_text()
    named = set(re.findall(r"\btrimmirror_\w+", deck))
    assert named == {TRIM_MIRROR_N.name, TRIM_MIRROR_P.name}


def closed_form():
    """Figures of tests/cases/mirror_ideal.sp at code 7, from its constants."""
    fullscale = 0.5 / 10e3 * 4 * 15
    nmos_slope, nmos_knee = 30.3, 0.4
    pmos_slope, pmos_knee, pmos_fall = 45.6, 0.35, 2
    return {
        "fullscale_n_ma": 1e3 * fullscale,
        "window_low_n_v": (nmos_knee - 0.01 + 0.6 / nmos_slope) / (1 + 1 / nmos_slope),
        "window_high_n_v": 0.6 + 0.01 * nmos_slope,
        "rout_n_kohm": nmos_slope / fullscale / 1e3,
        "fullscale_p_ma": 1e3 * fullscale,
        "window_low_p_v": VDD - (0.6 + 0.01 * pmos_slope),
        "window_high_p_v": VDD - (pmos_fall * pmos_knee - 0.01 + 0.6 / pmos_slope) / (pmos_fall + 1 / pmos_slope),
        "rout_p_kohm": pmos_slope / fullscale / 1e3,
    }


def test_deck_on_ideal_mirrors(tmp_path, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (ROOT / "benches" / "mirror.sp").read_text().replace("{vdd/2}", "0.6").replace("{vdd}", "1.2")
    stand_ins = (ROOT / "tests" / "cases" / "mirror_ideal.sp").read_text()
    stand_ins = stand_ins.replace("NMOS_MIRROR", TRIM_MIRROR_N.name).replace("PMOS_MIRROR", TRIM_MIRROR_P.name)
    (tmp_path / "run.sp").write_text(deck.replace(".control", stand_ins + "\n.control", 1))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr
    for name, params in (("mirror_n.txt", TRIM_MIRROR_N), ("mirror_p.txt", TRIM_MIRROR_P)):
        iref, vdd, cell, currents = read_table((tmp_path / name).read_text())
        assert cell == params.name
        assert vdd == pytest.approx(VDD)
        values = figures(iref, params, currents)
        assert values["step_min_lsb"] == pytest.approx(1.0, abs=1e-6)
        assert values["step_max_lsb"] == pytest.approx(1.0, abs=1e-6)
        assert values["fullscale_err_pct"] == pytest.approx(0.0, abs=1e-4)

    # printed figures against the closed form
    main(tmp_path)
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    for name, value in closed_form().items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-4, abs=2e-5), name
