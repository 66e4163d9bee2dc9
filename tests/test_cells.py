import re
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from dataclasses import fields, replace

from bustle.params import (CARRAY_PAIR, CASCODE_N, CELLS, PAIR_N, RARRAY_LADDER, RING_P, TRIM_MIRROR_LNA,
                           TRIM_MIRROR_N, TRIM_MIRROR_P, CapacitorArray, CascodeStack, DiffPair, ResistorArray,
                           TrimMirror, lookup, register)
from bustle.params.placement import (cascode_rows, common_centroid, pair_rows, point_symmetric, rows, split_rows,
                                     unit_pairs)

ROOT = Path(__file__).resolve().parents[1]
MIRRORS = [params for params in CELLS.values() if isinstance(params, TrimMirror)]


def centroid(orders, label):
    """Centre of a label's pairs, with each row centred on x = 0."""
    points = [(index - (len(order) - 1) / 2, row)
              for row, order in enumerate(orders) for index, name in enumerate(order) if name == label]
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def test_cell_names_are_unique_and_known():
    assert len(set(CELLS)) == len(CELLS)
    for name, params in CELLS.items():
        assert params.name == name
        assert lookup(name) is params
    with pytest.raises(KeyError):
        lookup("trimmirror_nokit")


def test_register_refuses_a_name_it_holds():
    with pytest.raises(ValueError, match="twice"):
        register(TRIM_MIRROR_N)


@pytest.mark.parametrize("params, field", [(params, field.name) for params in (TRIM_MIRROR_N, PAIR_N, CASCODE_N)
                                           for field in fields(params)])
def test_every_parameter_is_in_the_name(params, field):
    value = getattr(params, field)
    other = "p" if isinstance(value, str) else value * 2
    assert replace(params, **{field: other}).name != params.name


def test_every_registered_cell_declares_its_ring():
    assert TRIM_MIRROR_N.ring == TRIM_MIRROR_LNA.ring == "p" and TRIM_MIRROR_P.ring == "n"
    for params in CELLS.values():
        assert params.ring in ("p", "n", None)
        assert params.rail == {"p": "vss", "n": "vdd", None: params.rail}[params.ring]


@pytest.mark.parametrize("params", MIRRORS, ids=lambda params: params.name)
def test_mirror_array_is_common_centroid_in_two_dimensions(params):
    orders = [row.labels for row in rows(params) if row.kind == "mirror"]
    middle = len(orders) // 2
    assert len(orders) == params.mirror_rows
    assert orders[middle][len(orders[middle]) // 2] == "ref"
    for label in set(sum(orders, ())):
        assert centroid(orders, label) == pytest.approx((0, middle))


@pytest.mark.parametrize("params", MIRRORS, ids=lambda params: params.name)
def test_rows_hold_every_unit(params):
    plan = rows(params)
    mirror = Counter(label for row in plan if row.kind == "mirror" for label in row.labels)
    switches = Counter(label for row in plan if row.name.startswith("switch") for label in row.labels)
    cascodes = Counter(label for row in plan if row.name.startswith("cascode") for label in row.labels)
    pairs = params.unit_fingers // 2
    assert mirror == {"ref": params.reference_fingers // 2, **unit_pairs(params)}
    assert switches == unit_pairs(params)
    assert cascodes == {"out": params.units * pairs}
    assert unit_pairs(params) == {"fixed": params.fixed_units * pairs, "leg0": pairs, "leg1": 2 * pairs,
                                  "leg2": 4 * pairs}


@pytest.mark.parametrize("params", MIRRORS, ids=lambda params: params.name)
def test_switch_rows_match_column_for_column(params):
    switches = [row.labels for row in rows(params) if row.kind == "switch" and row.name != "refswitch"]
    assert len(switches) == 2
    assert switches[0] == switches[1] == switches[0][::-1]


@pytest.mark.parametrize("counts, share", [({"a": 4, "b": 2}, {"a": 2, "b": 1}),
                                           ({"a": 8, "b": 4, "c": 8, "d": 16}, {"a": 4, "b": 2, "c": 4, "d": 8})])
def test_switch_rows_take_equal_shares_in_one_symmetric_order(counts, share):
    # the second case has groups a and c tied for every slot, which a plain spread orders a before c
    first, second = split_rows(counts, 2)
    assert first == second == first[::-1]
    assert Counter(first) == share


@pytest.mark.parametrize("counts", [{"a": 3}, {"a": 2, "b": 2}])
def test_switch_rows_that_cannot_be_split_fail(counts):
    with pytest.raises(ValueError):
        split_rows(counts, 2)


def test_lna_mirror_sizes():
    assert TRIM_MIRROR_LNA.name == "trimmirror_n_w0p5_l1p6_r2_u8_f2_b3_s2x0p13_c4x0p3_a2x0p5x4_rh0p5x14_k3_g0p5"
    assert TRIM_MIRROR_LNA.units == 9 and TRIM_MIRROR_LNA.ratio == 4
    assert list(CELLS).index(TRIM_MIRROR_LNA.name) == list(CELLS).index(TRIM_MIRROR_P.name) + 1


def test_two_odd_groups_cannot_share_the_centre():
    with pytest.raises(ValueError):
        common_centroid({"a": 1, "b": 3})


@pytest.mark.parametrize("counts, number", [({"a": 3}, 3), ({"a": 4}, 2), ({"a": 5}, 5)])
def test_arrays_that_cannot_be_point_symmetric_fail(counts, number):
    with pytest.raises(ValueError):
        point_symmetric(counts, "ref", number)


def test_ring_cell_schematic_has_one_net():
    netlist = (ROOT / "build" / "netlist" / f"{RING_P.name}.spice")
    if not netlist.exists():
        pytest.fail(f"{netlist} is absent, run make build first")
    text = netlist.read_text()
    ports = re.search(r"\.SUBCKT \S+\n\+ (.*)\n", text).group(1).split()
    devices = re.findall(r"\n\+ (\S+ \S+ \S+ \S+) \n\+ sg13_lv_nmos", text)
    assert ports == ["vss"]
    assert len(devices) == RING_P.dummies
    assert all(set(terminals.split()) == {"vss"} for terminals in devices)


@pytest.mark.parametrize("params", [params for params in CELLS.values() if hasattr(params, "ports")],
                         ids=lambda params: params.name)
def test_schematic_ports_are_those_of_the_parameter_set(params):
    netlist = ROOT / "build" / "netlist" / f"{params.name}.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is absent, run make build first")
    ports = re.search(rf"\.SUBCKT {params.name}\n\+ (.*)\n", netlist.read_text()).group(1).split()
    assert ports == params.ports


def test_primitives_configuration_lists_every_cell():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert config["library"]["cells"] == list(CELLS)


def netlist_devices(params):
    """(terminals, model, w, ng) of every device in a cell's schematic netlist."""
    netlist = ROOT / "build" / "netlist" / f"{params.name}.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is absent, run make build first")
    found = re.findall(r"\n\+ (\S+ \S+ \S+ \S+) \n\+ (sg13_lv_[np]mos)\n\+ w='([0-9.]+)u' l='[0-9.]+u' ng='(\d)'",
                       netlist.read_text())
    return [(tuple(terminals.split()), model, float(width), int(fingers)) for terminals, model, width, fingers in found]


@pytest.mark.parametrize("fingers, order", [(4, ("a", "b", "b", "a")), (8, ("a", "b", "a", "b", "b", "a", "b", "a"))])
def test_pair_row_is_interdigitated_about_its_centre(fingers, order):
    tail, pair = pair_rows(DiffPair(fingers=fingers))
    assert pair.labels == order
    assert pair.outer == "tail" and tail.outer == "vss"
    assert centroid([pair.labels], "a") == centroid([pair.labels], "b") == (0, 0)


@pytest.mark.parametrize("fingers, tail", [(2, 4), (6, 4), (4, 3)])
def test_pair_finger_counts_that_cannot_be_placed_fail(fingers, tail):
    with pytest.raises(ValueError):
        pair_rows(DiffPair(fingers=fingers, tail_fingers=tail))


def test_cascode_odd_fingers_fail():
    with pytest.raises(ValueError):
        cascode_rows(CascodeStack(fingers=3))


@pytest.mark.parametrize("params", [params for params in CELLS.values() if isinstance(params, DiffPair)],
                         ids=lambda params: params.name)
def test_pair_schematic_devices(params):
    devices = netlist_devices(params)
    rail = params.rail
    model = f"sg13_lv_{params.polarity}mos"
    width = params.finger_w
    sides = Counter((terminals[:3], fingers) for terminals, name, _, fingers in devices if name == model)
    assert sides[(("drain_p", "inp", "tail"), 2)] == params.fingers // 2
    assert sides[(("drain_n", "inn", "tail"), 2)] == params.fingers // 2
    assert sides[(("tail", "bias", rail), 2)] == params.tail_fingers // 2
    assert sides[(("tail", rail, rail), 1)] == 2
    assert sides[((rail, rail, rail), 1)] == 2
    assert len(devices) == params.fingers + params.tail_fingers // 2 + 4
    assert all(terminals[3] == rail for terminals, *_ in devices)
    assert all(w == pytest.approx(width * fingers) for _, _, w, fingers in devices)


@pytest.mark.parametrize("params", [params for params in CELLS.values() if isinstance(params, CascodeStack)],
                         ids=lambda params: params.name)
def test_cascode_schematic_devices(params):
    devices = netlist_devices(params)
    rail = params.rail
    stack = Counter((terminals[:3], w) for terminals, _, w, fingers in devices if fingers == 2)
    assert stack == {(("mid", "gate", rail), 2 * params.lower_w): params.fingers // 2,
                     (("out", "cascode_gate", "mid"), 2 * params.upper_w): params.fingers // 2}
    dummies = Counter(terminals[:3] for terminals, _, _, fingers in devices if fingers == 1)
    assert dummies == {(rail, rail, rail): 2, ("mid", rail, rail): 2}


def resistor_devices(params):
    """(p, n, bulk, w, l) of every rppd in a cell's schematic netlist."""
    netlist = ROOT / "build" / "netlist" / f"{params.name}.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is absent, run make build first")
    found = re.findall(r"\n\+ (\S+) (\S+) (\S+) \n\+ rppd\n\+ w='([0-9.]+)u' l='([0-9.]+)u'", netlist.read_text())
    return [(p, n, bulk, float(w), float(l)) for p, n, bulk, w, l in found]


def test_ladder_ports_run_from_end_to_end():
    assert RARRAY_LADDER.connection == "series"
    assert RARRAY_LADDER.ports == [f"t{index}" for index in range(RARRAY_LADDER.units + 1)] + ["vss"]
    assert ResistorArray(connection="parallel").ports == ["a", "b", "vss"]
    assert ResistorArray(connection="parallel").name != ResistorArray().name
    with pytest.raises(ValueError):
        ResistorArray(connection="ladder")


def test_ladder_schematic_devices():
    devices = resistor_devices(RARRAY_LADDER)
    units = [device for device in devices if device[0] != "vss"]
    assert [device[:2] for device in units] == [(f"t{index}", f"t{index + 1}") for index in range(RARRAY_LADDER.units)]
    assert Counter(device[:3] for device in devices if device[0] == "vss") == {("vss", "vss", "vss"): 2 * RARRAY_LADDER.dummies}
    assert all(bulk == "vss" for _, _, bulk, _, _ in devices)
    assert all((w, l) == (RARRAY_LADDER.w, RARRAY_LADDER.l) for *_, w, l in devices)


@pytest.mark.parametrize("pattern", ["abab", "aabb", "ab", "abbaba", "abca", "aaaa", ""])
def test_capacitor_pattern_that_is_not_common_centroid_fails(pattern):
    with pytest.raises(ValueError):
        CapacitorArray(pattern=pattern)


def test_capacitor_array_name_and_ports():
    assert CARRAY_PAIR.name == "carray_u7p4_r2_abbabaab_d1"
    assert CARRAY_PAIR.ports == ["top_a", "top_b", "bottom"]
    assert CARRAY_PAIR.ring is None
    assert CARRAY_PAIR.units("a") == CARRAY_PAIR.units("b") == 8
    assert CapacitorArray(pattern="babbab").units("b") == 2 * CapacitorArray(pattern="babbab").units("a")


@pytest.mark.parametrize("params", [params for params in CELLS.values() if isinstance(params, CapacitorArray)],
                         ids=lambda params: params.name)
def test_capacitor_array_schematic_devices(params):
    netlist = ROOT / "build" / "netlist" / f"{params.name}.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is absent, run make build first")
    found = re.findall(r"\n\+ (\S+) (\S+) \n\+ cap_cmim\n\+ w='([0-9.]+)u' l='([0-9.]+)u' m='1'", netlist.read_text())
    units = Counter((top, bottom) for top, bottom, _, _ in found)
    grid = (len(params.pattern) + 2 * params.dummies) * (params.rows + 2 * params.dummies)
    ring = grid - len(params.pattern) * params.rows
    assert units == {("top_a", "bottom"): params.units("a"), ("top_b", "bottom"): params.units("b"),
                     ("bottom", "bottom"): ring}
    assert all(float(w) == float(l) == params.unit for _, _, w, l in found)
