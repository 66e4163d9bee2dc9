import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bustle.bench import handcheck
from bustle.bench.pair import TableError, balance, cell_figures, main, read_table
from bustle.params import PAIR_N, PAIR_P, TRIM_MIRROR_N

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pair.sp"
VID = np.round(np.arange(-100, 101) * 0.0005, 7)
GM = 160e-6
SIDE = 10e-6
COLUMNS = {"n": "sink", "p": "source"}


def table(vid, drain_p, drain_n, cell=PAIR_N.name, iref="2e-05", polarity="n"):
    column = COLUMNS[polarity]
    lines = [f"cell {cell}", f"iref {iref}", f" v-sweep           {column}_p            {column}_n"]
    lines += [f"{volts: .10e} {amps_p: .10e} {amps_n: .10e} "
              for volts, amps_p, amps_n in zip(vid, drain_p, drain_n)]
    return "\n".join(lines) + "\n"


def linear(offset, polarity="n", vid=VID, gm=GM):
    """Drain currents of a pair balanced at vid = offset, with the inp side rising (NMOS) or falling (PMOS)."""
    sign = 1 if polarity == "n" else -1
    change = sign * 0.5 * gm * (vid - offset)
    return vid, SIDE + change, SIDE - change


def pair_table(offset, polarity="n", **keywords):
    cell = PAIR_N.name if polarity == "n" else PAIR_P.name
    return table(*linear(offset, polarity, **keywords), cell=cell, polarity=polarity)


def figures(text):
    return balance(*read_table(text))


# the crossing

@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("offset", [1.234e-3, -7.77e-3, 0.0, 0.0105])
def test_crossing_at_a_known_point(polarity, offset):
    found, gm, current = figures(pair_table(offset, polarity))
    assert found == pytest.approx(offset, abs=1e-9)
    assert gm == pytest.approx(GM, rel=1e-6)
    assert current == pytest.approx(SIDE, rel=1e-6)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_slope_against_the_cell_polarity_fails(polarity):
    other = "p" if polarity == "n" else "n"
    vid, drain_p, drain_n = linear(2e-3, other)
    cell = PAIR_N.name if polarity == "n" else PAIR_P.name
    with pytest.raises(TableError, match="swapped"):
        figures(table(vid, drain_p, drain_n, cell=cell, polarity=polarity))


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("offset", [-0.0498, 0.0498, -0.04999, 0.04999])
def test_crossing_in_the_first_and_last_interval(polarity, offset):
    assert figures(pair_table(offset, polarity))[0] == pytest.approx(offset, abs=1e-9)


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("offset", [-0.05001, 0.05001, -0.06, 0.06])
def test_crossing_just_past_either_end_fails(polarity, offset):
    with pytest.raises(TableError, match="do not cross"):
        figures(pair_table(offset, polarity))


def test_currents_at_the_crossing_are_interpolated():
    # 1 uA more on the inp side, so the sides meet at -1 uA / 160 uS with 10.5 uA each
    vid, drain_p, drain_n = linear(0.0)
    found, gm, current = figures(table(vid, drain_p + 1e-6, drain_n))
    assert found == pytest.approx(-1e-6 / GM, abs=1e-9)
    assert current == pytest.approx(SIDE + 0.5e-6, rel=1e-6)


def test_gm_is_the_slope_of_the_bracketing_interval():
    vid, drain_p, drain_n = linear(1.2e-3)
    bend = 0.3 * GM * np.maximum(0, vid - 0.01)
    found, gm, current = figures(table(vid, drain_p + bend, drain_n))
    assert found == pytest.approx(1.2e-3, abs=1e-9)
    assert gm == pytest.approx(GM, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_two_crossings_fail(sign):
    difference = sign * 1e-3 * (VID + 0.02) * (VID - 0.015)
    with pytest.raises(TableError, match="2 times"):
        figures(table(VID, SIDE + difference, SIDE - difference))


def test_three_crossings_fail():
    difference = GM * VID * (VID - 0.02) * (VID + 0.02) / 1e-2
    with pytest.raises(TableError, match="3 times"):
        figures(table(VID, SIDE + difference, SIDE - difference))


def test_crossing_on_a_point_is_counted_once():
    vid, drain_p, drain_n = linear(0.0)
    assert figures(table(vid, drain_p, drain_n))[0] == pytest.approx(0.0, abs=1e-12)


def test_equal_currents_everywhere_fail():
    with pytest.raises(TableError, match="do not cross"):
        figures(table(VID, np.full(len(VID), SIDE), np.full(len(VID), SIDE)))


# currents the cell cannot give

@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("side", [1, 2])
def test_current_in_the_wrong_direction_fails(polarity, side):
    vid, drain_p, drain_n = linear(0.0, polarity)
    columns = [drain_p, drain_n]
    columns[side - 1] = -columns[side - 1]
    cell = PAIR_N.name if polarity == "n" else PAIR_P.name
    with pytest.raises(TableError, match="own direction"):
        figures(table(vid, *columns, cell=cell, polarity=polarity))


def test_one_wrong_point_fails():
    vid, drain_p, drain_n = linear(0.0)
    drain_n[-1] = -1e-9
    with pytest.raises(TableError, match="own direction"):
        figures(table(vid, drain_p, drain_n))


@pytest.mark.parametrize("scale, fails", [(0.0, True), (0.0099, True), (0.0101, False)])
def test_tail_without_current_fails(scale, fails):
    # tails just under and just over 1 % of the reference
    vid, drain_p, drain_n = linear(0.0, gm=1e-9)
    text = table(vid, scale * drain_p, scale * drain_n, iref=str(2 * SIDE))
    if fails:
        with pytest.raises(TableError, match="tail"):
            figures(text)
    else:
        assert figures(text)[0] == pytest.approx(0.0, abs=1e-9)


# bad tables

GOOD = pair_table(1e-3)


@pytest.mark.parametrize("old, new", [
    (f"cell {PAIR_N.name}\n", ""),
    ("iref 2e-05\n", ""),
    (" v-sweep           sink_p            sink_n\n", ""),
    ("sink_n", "source_n"),
    ("sink_p            sink_n", "sink_n            sink_p"),
    ("sink_p            sink_n", "sink_p"),
    ("iref 2e-05", "iref 0"),
    ("iref 2e-05", "iref nan"),
    ("iref 2e-05", "iref 2e-05 A"),
    ("-5.0000000000e-02 ", "-5.0000000000e-02 1e-5 "),
    ("-5.0000000000e-02 ", "minus "),
    (" 1.0000000000e-05 ", " nan "),
    (" 1.0000000000e-05 ", " inf "),
])
def test_garbled_table_fails(old, new):
    with pytest.raises(TableError):
        figures(GOOD.replace(old, new, 1))


@pytest.mark.parametrize("text", ["", GOOD + "garbage\n", GOOD + f"cell {PAIR_N.name}\n",
                                  "\n".join(GOOD.splitlines()[:4]) + "\n"])
def test_empty_short_or_trailing_table_fails(text):
    with pytest.raises(TableError):
        figures(text)


def test_nan_current_names_its_line():
    lines = GOOD.splitlines()
    lines[50] = lines[50].rsplit(None, 1)[0] + " NaN"
    with pytest.raises(TableError, match="line 51.*not a finite number"):
        figures("\n".join(lines) + "\n")


def test_repeated_point_fails():
    lines = GOOD.splitlines()
    lines.insert(60, lines[59])
    with pytest.raises(TableError, match="line 61: vid .* repeats"):
        figures("\n".join(lines) + "\n")


def test_unordered_point_fails():
    lines = GOOD.splitlines()
    lines[60], lines[61] = lines[61], lines[60]
    with pytest.raises(TableError, match="line 62: vid .* comes after"):
        figures("\n".join(lines) + "\n")


def test_descending_sweep_fails():
    vid, drain_p, drain_n = linear(1e-3)
    with pytest.raises(TableError, match="comes after"):
        figures(table(vid[::-1], drain_p[::-1], drain_n[::-1]))


def test_unknown_cell_fails():
    with pytest.raises(KeyError):
        figures(GOOD.replace(PAIR_N.name, "pair_n_nokit"))


def test_cell_that_is_no_pair_fails():
    with pytest.raises(TableError, match="not a differential pair"):
        figures(GOOD.replace(PAIR_N.name, TRIM_MIRROR_N.name))


# post script on files

def write_pairs(folder, offset_n=1.5e-3, offset_p=-2.5e-3):
    (folder / "pair_n.txt").write_text(pair_table(offset_n, "n"))
    (folder / "pair_p.txt").write_text(pair_table(offset_p, "p"))


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_post_script_prints_every_figure_once(tmp_path, capsys):
    write_pairs(tmp_path)
    main(tmp_path)
    output = capsys.readouterr().out
    values = printed(output)
    assert len(re.findall(r"(?m)^offset_mv = ", output)) == 1
    assert values == pytest.approx({"offset_mv": 1.5, "gm_us": 160.0, "id_ua": 10.0,
                                    "offset_p_mv": -2.5, "gm_p_us": 160.0, "id_p_ua": 10.0}, rel=1e-5)


@pytest.mark.parametrize("name", ["pair_n.txt", "pair_p.txt"])
def test_post_script_without_a_table_fails(tmp_path, name):
    write_pairs(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(TableError, match=f"no {name}"):
        main(tmp_path)


def test_post_script_prints_nothing_when_a_table_fails(tmp_path, capsys):
    write_pairs(tmp_path)
    path = tmp_path / "pair_p.txt"
    path.write_text(path.read_text().replace(" 1.0000000000e-05 ", " nan ", 1))
    with pytest.raises(TableError, match="pair_p.txt: line"):
        main(tmp_path)
    assert capsys.readouterr().out == ""


def test_post_script_with_tables_swapped_fails(tmp_path):
    write_pairs(tmp_path)
    (tmp_path / "pair_n.txt").write_text(pair_table(0.0, "p"))
    with pytest.raises(TableError, match="pair_n.txt holds the pmos cell"):
        main(tmp_path)


def test_post_script_with_a_garbled_table_exits_non_zero(tmp_path):
    write_pairs(tmp_path)
    path = tmp_path / "pair_p.txt"
    path.write_text(path.read_text().replace(" 1.0000000000e-05 ", " 1.0e-05x ", 1))
    result = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "bustle.bench.pair"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "pair_p.txt" in result.stderr and "cannot read" in result.stderr


def test_post_script_takes_the_folder_from_its_argument(tmp_path):
    write_pairs(tmp_path)
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "bustle.bench.pair", str(tmp_path)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["offset_p_mv"] == pytest.approx(-2.5, rel=1e-5)


def test_cell_figures_name_each_polarity():
    params, values = cell_figures(pair_table(0.0, "p"))
    assert params is PAIR_P
    assert set(values) == {"offset_p_mv", "gm_p_us", "id_p_ua"}


# the deck on the schematic netlists at tt

def test_deck_names_the_registered_cells():
    named = set(re.findall(r"\bpair_[np]_\w+", DECK.read_text()))
    assert named == {PAIR_N.name, PAIR_P.name}


def simulate(folder, shift=0.0):
    """Bench deck at tt on the schematic netlists, with shift (V) in series with each inp gate."""
    deck = DECK.read_text()
    for polarity in ["n", "p"]:
        instance = f"\nx{polarity} inp_{polarity} "
        assert deck.count(instance) == 1
        deck = deck.replace(instance, f"\nvshift_{polarity} inp_shift_{polarity} inp_{polarity} {shift}"
                                      f"{instance.replace('inp_', 'inp_shift_')}")
    header = [f".lib {handcheck.kit() / 'models' / 'cornerMOSlv.lib'} mos_tt", f".temp {handcheck.TEMP}",
              f".param vdd={handcheck.VDD}"]
    for params in (PAIR_N, PAIR_P):
        netlist = handcheck.NETLISTS / f"{params.name}.spice"
        if not netlist.is_file():
            pytest.fail(f"{netlist} is absent, run make build first")
        header.append(f".include {netlist}")
    folder.mkdir(parents=True)
    handcheck.run_deck(folder, deck, header)
    return {polarity: cell_figures((folder / f"pair_{polarity}.txt").read_text())[1] for polarity in ["n", "p"]}


@pytest.fixture(scope="module")
def shifted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair_hand")
    return simulate(folder / "plain"), simulate(folder / "shifted", shift=2e-3)


@pytest.mark.parametrize("polarity, suffix", [("n", ""), ("p", "_p")])
def test_nominal_pair_is_balanced(shifted, polarity, suffix):
    plain, _ = shifted
    assert abs(plain[polarity][f"offset{suffix}_mv"]) < 0.01


@pytest.mark.parametrize("polarity, suffix", [("n", ""), ("p", "_p")])
def test_two_millivolts_on_inp_move_the_offset_by_two_millivolts(shifted, polarity, suffix):
    # inp's gate 2 mV above the applied input, so the pair balances at 2 mV less vid
    plain, moved = shifted
    change = moved[polarity][f"offset{suffix}_mv"] - plain[polarity][f"offset{suffix}_mv"]
    assert change == pytest.approx(-2.0, abs=0.05)
