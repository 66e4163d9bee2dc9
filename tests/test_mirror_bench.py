import os
import shutil
import subprocess
from pathlib import Path

import pytest

from bustle.bench.mirror import TableError, figures, main, read_table
from bustle.params import TRIM_MIRROR_N, TRIM_MIRROR_P

ROOT = Path(__file__).resolve().parents[1]
LSB = 50e-6 * TRIM_MIRROR_N.ratio


def table(currents, cell=TRIM_MIRROR_N.name, iref="5e-05"):
    lines = [f"iref {iref}", f"cell {cell}"]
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
    iref, cell, currents = read_table(table(rows))
    return figures(iref, TRIM_MIRROR_N, currents)


# arithmetic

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


# bad tables

@pytest.mark.parametrize("text", [
    "",
    "iref 5e-05\ncode 0 1e-3\n",
    "cell x\ncode 0 1e-3\n",
    table(ideal()).replace("code 3 ", "code three "),
    table(ideal()).replace("code 5 ", "code 5 1e-3 "),
    table(ideal()) + "garbage\n",
    table(ideal()) + "code 2 1e-3\n",
    table(ideal(), iref="0"),
    table(ideal(), iref="nan5"),
])
def test_garbled_table_fails(text):
    with pytest.raises(TableError):
        iref, cell, currents = read_table(text)
        figures(iref, TRIM_MIRROR_N, currents)


@pytest.mark.parametrize("drop", [0, 4, 7])
def test_missing_code_fails(drop):
    rows = [row for row in ideal() if row[0] != drop]
    iref, cell, currents = read_table(table(rows))
    with pytest.raises(TableError, match="missing"):
        figures(iref, TRIM_MIRROR_N, currents)


def test_code_out_of_range_fails():
    iref, cell, currents = read_table(table(ideal() + [(8, 4e-3)]))
    with pytest.raises(TableError, match="out of range"):
        figures(iref, TRIM_MIRROR_N, currents)


def test_post_script_without_tables_fails(tmp_path):
    with pytest.raises(SystemExit):
        main(tmp_path)


def test_post_script_with_unknown_cell_fails(tmp_path):
    (tmp_path / "mirror_n.txt").write_text(table(ideal(), cell="trimmirror_nokit"))
    with pytest.raises(KeyError):
        main(tmp_path)


# the deck itself, on ideal stand-ins whose steps are exactly one LSB

def test_deck_on_ideal_mirrors(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (ROOT / "benches" / "mirror.sp").read_text().replace("{vdd/2}", "0.6").replace("{vdd}", "1.2")
    stand_ins = (ROOT / "tests" / "cases" / "mirror_ideal.sp").read_text()
    stand_ins = stand_ins.replace("NMOS_MIRROR", TRIM_MIRROR_N.name).replace("PMOS_MIRROR", TRIM_MIRROR_P.name)
    (tmp_path / "run.sp").write_text(deck.replace(".control", stand_ins + "\n.control", 1))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(tmp_path)}, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    for name, params in (("mirror_n.txt", TRIM_MIRROR_N), ("mirror_p.txt", TRIM_MIRROR_P)):
        iref, cell, currents = read_table((tmp_path / name).read_text())
        assert cell == params.name
        values = figures(iref, params, currents)
        assert values["step_min_lsb"] == pytest.approx(1.0, abs=1e-6)
        assert values["step_max_lsb"] == pytest.approx(1.0, abs=1e-6)
        assert values["fullscale_err_pct"] == pytest.approx(0.0, abs=1e-4)
