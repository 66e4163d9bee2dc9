import re

import pytest

from bustle.bench import cascode_hand
from bustle.bench.cascode import folder_figures
from bustle.bench.cascode_hand import (CELLS, DECK, HandCheckError, hand, instances, main, probe, roles,
                                       simulate, with_probes)
from bustle.bench.handcheck import BANDS, outside, ratio, table
from test_cascode_bench import write_tables


# the deck's operating point on the schematic netlists at tt

@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cascode_hand")
    parts = simulate(folder)
    return parts, hand(folder, parts), folder


@pytest.mark.parametrize("instance", CELLS)
def test_roles_hold_both_devices_and_no_dummy(run, instance):
    parts, results, folder = run
    fingers = CELLS[instance].fingers
    assert len(parts[instance]["lower"]) == len(parts[instance]["upper"]) == fingers // 2
    assert not [name for names in parts[instance].values() for name in names if "dummy" in name]


@pytest.mark.parametrize("instance", CELLS)
@pytest.mark.parametrize("name", ["rout_gain", "rout_{}_kohm", "ro_lower_{}_kohm", "headroom_{}_v"])
def test_hand_and_simulation_agree(run, instance, name):
    parts, results, folder = run
    name = name.format(CELLS[instance].polarity)
    kind, hand_value, simulated = results[CELLS[instance].name]["compared"][name]
    low, high = BANDS[kind]
    assert low <= ratio(hand_value, simulated) <= high, f"{name}: hand {hand_value:.4g}, simulated {simulated:.4g}"


@pytest.mark.parametrize("instance", CELLS)
def test_lower_device_in_the_stack_matches_the_lone_instance(run, instance):
    # a second simulation of ro: without mismatch the lone instance, its drain forced to the stack's mid,
    # carries the stack's current, and its slope agrees with the one read from mid in the stack
    parts, results, folder = run
    polarity = CELLS[instance].polarity
    values = folder_figures(folder)[CELLS[instance].name]
    assert values[f"current_alone_{polarity}_ua"] == pytest.approx(values[f"current_{polarity}_ua"], rel=1e-3)
    assert values[f"ro_alone_{polarity}_kohm"] == pytest.approx(values[f"ro_lower_{polarity}_kohm"], rel=0.02)


@pytest.mark.parametrize("instance", CELLS)
def test_both_devices_carry_the_stack_current(run, instance):
    parts, results, folder = run
    terms = results[CELLS[instance].name]["terms"]
    assert terms["ids_up (uA)"] == pytest.approx(terms["ids_low (uA)"], rel=1e-3)
    assert 80 < terms["ids_up (uA)"] < 100


def test_table_names_every_term(run):
    parts, results, folder = run
    text = table(results)
    for term in ["gm_up", "gmb_up", "gds_up", "ro_up", "ro_low", "gm_up ro_up", "(gm_up + gmb_up) ro_up",
                 "rout_gain", "rout_n_kohm", "rout_p_kohm", "ro_lower_n_kohm", "ro_lower_p_kohm",
                 "headroom_n_v", "headroom_p_v"]:
        assert f"\n{term} " in text
    assert not outside(results)


def test_main_prints_the_table(tmp_path, capsys):
    main(tmp_path)
    output = capsys.readouterr().out
    assert output.startswith("tt, 27 C, 1.2 V")
    assert output.count("\nrout_gain ") == 2


@pytest.mark.parametrize("fault, says", [
    ("no_netlists", "netlist .* is missing"),
    ("no_ngspice", "ngspice is not on PATH"),
    ("no_stack", "no stack xp"),
    ("unknown_model", "ngspice failed"),
])
def test_run_that_cannot_start_or_finish_fails(tmp_path, monkeypatch, fault, says):
    deck = DECK.read_text()
    if fault == "no_netlists":
        monkeypatch.setattr(cascode_hand, "NETLISTS", tmp_path / "empty")
    elif fault == "no_ngspice":
        monkeypatch.setenv("PATH", str(tmp_path))
    elif fault == "no_stack":
        deck = deck.replace("\nxp ", "\nxq ")
    else:
        deck = deck.replace("vss sg13_lv_nmos w=5u", "vss sg13_lv_nmosx w=5u")
    (tmp_path / "cascode.sp").write_text(deck)
    monkeypatch.setattr(cascode_hand, "DECK", tmp_path / "cascode.sp")
    with pytest.raises(HandCheckError, match=says):
        simulate(tmp_path / "run")
    assert not (tmp_path / "run" / "op.txt").exists()


# roles from the nets

NETLIST = """.subckt {cell} gate cascode_gate mid out vss
xlower_dummy
+ vss vss vss vss sg13_lv_nmos w='1u' l='0.5u'
xlower_0
+ mid gate vss vss sg13_lv_nmos w='1u' l='0.5u'
xupper_0
+ out cascode_gate mid vss sg13_lv_nmos w='1u' l='0.5u'
xupper_dummy
+ mid vss vss vss sg13_lv_nmos w='1u' l='0.5u'
.ends
"""


def made_up_devices(old="", new=""):
    cell = CELLS["xn"].name
    return instances(NETLIST.format(cell=cell).replace(old, new, 1), cell)


def test_roles_of_a_made_up_stack():
    assert roles(CELLS["xn"], made_up_devices()) == {"lower": ["xlower_0"], "upper": ["xupper_0"]}


@pytest.mark.parametrize("old, new, says", [
    ("+ out cascode_gate mid vss", "+ out cascode_gate vss vss", "neither"),
    ("+ mid gate vss vss", "+ out gate vss vss", "neither"),
    ("xupper_0\n+ out cascode_gate mid vss sg13_lv_nmos w='1u' l='0.5u'\n", "", "no devices found for upper"),
    ("xlower_0\n+ mid gate vss vss sg13_lv_nmos w='1u' l='0.5u'\n", "", "no devices found for lower"),
])
def test_stray_or_missing_device_fails(old, new, says):
    with pytest.raises(HandCheckError, match=says):
        roles(CELLS["xn"], made_up_devices(old, new))


@pytest.mark.parametrize("deck", ["t\n.control\nset num_threads=1\n.endc\n",
                                  "t\n.control\nop\nop\n.endc\n",
                                  "t\nop\n.endc\n"], ids=["no_op", "two_ops", "no_control"])
def test_deck_without_one_op_fails(deck):
    with pytest.raises(HandCheckError, match="exactly one"):
        with_probes(deck)


def test_probes_go_in_after_the_op():
    deck = with_probes("t\nv1 a 0 1\n.control\nop\nlet x = 1\n.endc\n")
    assert deck == "t\nv1 a 0 1\n.include probes.sp\n.control\nop\nprint all > op.txt\nlet x = 1\n.endc\n"


# the arithmetic on a made-up operating point

PARTS = {"lower": ["xlower_0", "xlower_1"], "upper": ["xupper_0", "xupper_1"]}
DEVICE = {
    "lower": {"gm": 350e-6, "gmb": 40e-6, "gds": 25e-6, "ids": 46e-6, "vdss": 0.23},
    "upper": {"gm": 400e-6, "gmb": 50e-6, "gds": 25e-6, "ids": 46e-6, "vdss": 0.2},
}
NODES = {"xn": {"mid_n": 0.32, "out_n": 0.6, "vss": 0.0}, "xp": {"mid_p": 0.885, "out_p": 0.6, "vdd": 1.2}}
# ro 20 kohm each: 1 + 1 + 0.9 mS * 20 kohm
GAIN = 20.0
# vdss 0.23 V + 0.2 V
HEADROOM = 0.43


def made_up(folder, scale=1.0, vdss=1.0, headroom=HEADROOM):
    """Operating point and bench tables, with every vdss times vdss and both stacks' window at headroom."""
    lines = []
    for instance, params in CELLS.items():
        lines += [f"{node} = {value}" for node, value in NODES[instance].items()]
        for part, names in PARTS.items():
            lines += [f"{probe(instance, params.polarity, name, quantity)} = "
                      f"{value * vdss if quantity == 'vdss' else value}"
                      for name in names for quantity, value in DEVICE[part].items()]
    (folder / "op.txt").write_text("\n".join(lines) + "\n")
    write_tables(folder, rout={"n": 400.0 / scale, "p": 400.0 / scale}, headroom={"n": headroom, "p": headroom})
    return {instance: PARTS for instance in CELLS}


def test_hand_formula_on_a_made_up_point(tmp_path):
    results = hand(tmp_path, made_up(tmp_path))
    assert not outside(results)
    for instance, params in CELLS.items():
        terms, compared = results[params.name]["terms"], results[params.name]["compared"]
        assert terms["ro_up (kohm)"] == pytest.approx(20.0)
        assert terms["gm_up ro_up"] == pytest.approx(16.0)
        assert terms["(gm_up + gmb_up) ro_up"] == pytest.approx(18.0)
        assert terms["vds_up (V)"] == pytest.approx(0.28 if instance == "xn" else 0.285)
        assert terms["vdss_low (V)"] == pytest.approx(0.23)
        assert compared["rout_gain"][1:] == pytest.approx((GAIN, GAIN), rel=1e-6)
        assert compared[f"rout_{params.polarity}_kohm"][1:] == pytest.approx((400.0, 400.0), rel=1e-6)
        assert compared[f"ro_lower_{params.polarity}_kohm"][1:] == pytest.approx((20.0, 20.0), rel=1e-6)
        assert compared[f"headroom_{params.polarity}_v"][1:] == pytest.approx((HEADROOM, HEADROOM), abs=1e-9)


@pytest.mark.parametrize("scale, inside", [
    (1.249, True), (1.251, False), (0.801, True), (0.799, False), (2.0, False), (0.5, False)])
def test_gain_band_edges_and_a_factor_of_two(tmp_path, scale, inside):
    results = hand(tmp_path, made_up(tmp_path, scale=scale))
    misses = [miss for miss in outside(results) if "rout_gain" in miss]
    assert (not misses) is inside
    assert len(misses) in (0, 2)


@pytest.mark.parametrize("vdss, headroom, inside", [
    (1.499, HEADROOM, True), (1.501, HEADROOM, False), (0.671, HEADROOM, True), (0.669, HEADROOM, False),
    (2.0, HEADROOM, False), (0.5, HEADROOM, False), (1.0, HEADROOM / 2, False)],
    ids=["hand_high_inside", "hand_high_past", "hand_low_inside", "hand_low_past", "hand_double", "hand_half",
         "window_half"])
def test_headroom_band_edges_and_a_factor_of_two(tmp_path, vdss, headroom, inside):
    results = hand(tmp_path, made_up(tmp_path, vdss=vdss, headroom=headroom))
    for params in CELLS.values():
        kind, hand_value, simulated = results[params.name]["compared"][f"headroom_{params.polarity}_v"]
        assert (hand_value, simulated) == pytest.approx((HEADROOM * vdss, headroom), abs=1e-9)
    misses = [miss for miss in outside(results) if "headroom" in miss]
    assert (not misses) is inside
    assert len(misses) in (0, 2)


@pytest.mark.parametrize("old, new, says", [
    ("@n.xp.xupper_1.nsg13_lv_pmos[gmb] = 5e-05\n", "", "lacks @n.xp.xupper_1"),
    ("@n.xn.xlower_0.nsg13_lv_nmos[gds] = 2.5e-05\n", "", "lacks @n.xn.xlower_0"),
    ("mid_p = 0.885\n", "", "lacks the voltage of mid_p"),
    ("vss = 0.0\n", "", "lacks the voltage of vss"),
    ("mid_n = 0.32", "mid_n = nan", "not finite"),
    ("mid_n = 0.32", "mid_n = 0.32v", "cannot read"),
    ("mid_n = 0.32", "mid_n 0.32", "cannot read"),
    ("mid_n = 0.32", "garbage", "cannot read"),
])
def test_missing_or_garbled_operating_point_fails(tmp_path, old, new, says):
    parts = made_up(tmp_path)
    path = tmp_path / "op.txt"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(HandCheckError, match=re.escape(says)):
        hand(tmp_path, parts)


@pytest.mark.parametrize("name, says", [
    ("op.txt", "no op.txt"),
    ("stack_n.txt", "bench tables: stack_n.txt"),
    ("lower_p.txt", "bench tables: lower_p.txt"),
    ("window_n.txt", "bench tables: window_n.txt"),
])
def test_missing_file_fails(tmp_path, name, says):
    parts = made_up(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(HandCheckError, match=says):
        hand(tmp_path, parts)


@pytest.mark.parametrize("name", ["stack_n.txt", "lower_p.txt", "window_p.txt"])
def test_garbled_bench_table_fails(tmp_path, name):
    parts = made_up(tmp_path)
    path = tmp_path / name
    path.write_text(path.read_text().replace("e-05", "e-05x", 1))
    with pytest.raises(HandCheckError, match=f"bench tables: .*{name}.*cannot read"):
        hand(tmp_path, parts)
