import shutil
from pathlib import Path

import numpy as np
import pytest

from bustle.bench import handcheck
from bustle.bench.handcheck import (BANDS, CELLS, HandCheckError, NETLISTS, hand, instances, outside, probe,
                                    read_op, roles, simulate, table)

QUANTITIES = ["gm", "gmb", "gds", "ids", "vdss"]


# the hand check on the schematic netlists at tt

@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("handcheck")
    parts = simulate(folder)
    return folder, parts, hand(folder, parts)


@pytest.mark.parametrize("instance", CELLS)
def test_roles_hold_every_device_of_the_formula(instance):
    params = CELLS[instance]
    parts = roles(params, instances((NETLISTS / f"{params.name}.spice").read_text(), params.name))
    pairs = params.unit_fingers // 2
    assert len(parts["cascode"]) == params.units * pairs
    assert len(parts["amplifier"]) == params.amplifier_fingers // 2
    assert len(parts["load"]) == 1
    for leg, units in [("fixed", params.fixed_units)] + [(f"leg{bit}", 1 << bit) for bit in range(params.bits)]:
        assert len(parts[f"unit_{leg}"]) == units * pairs
        assert len(parts[f"switch_{leg}"]) == units * pairs


@pytest.mark.parametrize("instance", CELLS)
@pytest.mark.parametrize("figure", ["rout", "V(a) + vdss_c", "vdss_unit + vdss_c"])
def test_hand_and_simulation_agree(run, instance, figure):
    folder, parts, results = run
    compared = results[CELLS[instance].name]["compared"]
    (name,) = [name for name in compared if figure in name]
    kind, hand_value, simulated = compared[name]
    low, high = BANDS[kind]
    assert low <= handcheck.ratio(hand_value, simulated) <= high, f"{name}: hand {hand_value:.4g}, simulated {simulated:.4g}"


def test_table_names_every_term(run):
    folder, parts, results = run
    text = table(results)
    for term in ["gm_c", "gmb_c", "gds_c", "R_a", "A", "rout_n_kohm", "rout_p_kohm"]:
        assert f"\n{term} " in text
    assert not outside(results)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(handcheck, "NETLISTS", tmp_path / "empty")
    with pytest.raises(HandCheckError, match="netlist"):
        simulate(tmp_path / "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(HandCheckError, match="ngspice"):
        simulate(tmp_path / "run")


def test_netlist_without_the_cell_fails():
    with pytest.raises(HandCheckError, match="no subcircuit"):
        instances(".subckt other a b\nr1 a b 1k\n.ends\n", CELLS["xn"].name)


# the arithmetic on a made-up operating point

PARTS = {"cascode": ["c1", "c2"], "amplifier": ["m1"], "load": ["r1"],
         "unit_fixed": ["u1"], "switch_fixed": ["s1"], "unit_leg0": ["u2"], "switch_leg0": ["s2"]}
DEVICE = {
    "cascode": {"gm": 1e-3, "gmb": 1e-4, "gds": 1e-5, "ids": 1e-4, "vdss": 0.15},
    "amplifier": {"gm": 1e-4, "gmb": 0, "gds": 1e-6, "ids": 1e-5, "vdss": 0.1},
    "unit": {"gm": 1e-3, "gmb": 1e-4, "gds": 1e-5, "ids": 1e-4, "vdss": 0.2},
    "switch": {"gm": 1e-4, "gmb": 1e-5, "gds": 1e-3, "ids": 1e-4, "vdss": 0.05},
}
# (1 + 0.5 V / 10 uA || 1 Mohm * 0.1 mS) * 2.2 mS / 20 uS * (101 kohm / 2)
ROUT_HAND = (1 + 1e-4 / (1 / 50e3 + 1e-6)) * 110 * 50.5e3


def made_up(folder, rout_kohm=ROUT_HAND / 1e3, drop=None):
    lines = ["vdd = 1.2", "vss = 0"]
    for instance, params in CELLS.items():
        a = 0.3 if params.polarity == "n" else 0.9
        go = 0.7 if params.polarity == "n" else 0.5
        lines += [f"{instance}.a = {a}", f"{instance}.go = {go}"]
        for part, names in PARTS.items():
            if part == "load":
                continue
            for name in names:
                for quantity, value in DEVICE[part.split("_")[0]].items():
                    lines.append(f"{probe(instance, params.polarity, name, quantity)} = {value}")
        voltages = np.round(np.arange(0, 241) * 0.005, 6)
        headroom = voltages if params.polarity == "n" else 1.2 - voltages
        currents = 3e-3 + (headroom - 0.6) / (rout_kohm * 1e3)
        column = "sink" if params.polarity == "n" else "source"
        rows = [f" v-sweep {column}"] + [f" {volts:.8e} {amps:.10e}" for volts, amps in zip(voltages, currents)]
        (folder / f"sweep_{params.polarity}.txt").write_text("\n".join(rows) + "\n")
    text = "\n".join(line for line in lines if drop is None or drop not in line) + "\n"
    (folder / "op.txt").write_text(text)
    return {instance: PARTS for instance in CELLS}


def test_hand_formula_on_a_made_up_point(tmp_path):
    results = hand(tmp_path, made_up(tmp_path))
    for params in CELLS.values():
        figures = results[params.name]
        assert figures["terms"]["R_a (ohm)"] == pytest.approx(50.5e3)
        assert figures["terms"]["A"] == pytest.approx(1e-4 / (1 / 50e3 + 1e-6))
        kind, hand_value, simulated = figures["compared"][f"rout_{params.polarity}_kohm"]
        assert hand_value == pytest.approx(ROUT_HAND / 1e3)
        assert simulated == pytest.approx(ROUT_HAND / 1e3, rel=1e-3)
        kind, hand_value, simulated = figures["compared"]["edge headroom, V(a) + vdss_c (V)"]
        assert hand_value == pytest.approx(0.45)


@pytest.mark.parametrize("scale, inside", [(1.249, True), (1.251, False), (0.801, True), (0.799, False)])
def test_rout_band_edges(tmp_path, scale, inside):
    results = hand(tmp_path, made_up(tmp_path, rout_kohm=ROUT_HAND / 1e3 / scale))
    misses = [miss for miss in outside(results) if "rout" in miss]
    assert (not misses) is inside


def test_headroom_band_edges():
    def result(ratio):
        return {"cell": {"compared": {"edge": ("headroom", ratio * 0.3, 0.3)}}}
    assert not outside(result(1.499)) and outside(result(1.501))
    assert not outside(result(0.671)) and outside(result(0.669))


@pytest.mark.parametrize("drop", ["xn.a =", "xp.go =", "[gds]", "vdd ="])
def test_missing_operating_point_value_fails(tmp_path, drop):
    parts = made_up(tmp_path, drop=drop)
    with pytest.raises(HandCheckError, match="lacks"):
        hand(tmp_path, parts)


@pytest.mark.parametrize("line", ["garbage", "xn.a = nan", "xn.a = 0.3v", "xn.a 0.3"])
def test_garbled_operating_point_fails(line):
    with pytest.raises(HandCheckError, match="op.txt"):
        read_op(f"vdd = 1.2\n{line}\n")


def test_missing_sweep_fails(tmp_path):
    parts = made_up(tmp_path)
    (tmp_path / "sweep_p.txt").unlink()
    with pytest.raises(HandCheckError, match="sweep_p"):
        hand(tmp_path, parts)


def test_garbled_sweep_fails(tmp_path):
    parts = made_up(tmp_path)
    path = tmp_path / "sweep_n.txt"
    path.write_text(path.read_text().replace(" 6.00000000e-01 ", " six ", 1))
    with pytest.raises(HandCheckError, match="sweep_n"):
        hand(tmp_path, parts)


def test_missing_op_file_fails(tmp_path):
    parts = made_up(tmp_path)
    (tmp_path / "op.txt").unlink()
    with pytest.raises(HandCheckError, match="op.txt"):
        hand(tmp_path, parts)


def test_netlist_parser_keeps_each_subcircuit_apart():
    text = (".subckt other a b\n+ c\nr1 a b 1k\n.ends\n"
            f".SUBCKT {CELLS['xn'].name}\n+ out go a vss\nxone\n+ out go a vss\n+ sg13_lv_nmos\n+ w='1u' l='1u'\n.ENDS\n")
    assert instances(text, CELLS["xn"].name) == [("xone", ("out", "go", "a", "vss"), "sg13_lv_nmos")]
