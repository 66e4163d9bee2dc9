import re
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from bustle.params import CELLS, RING_P, TRIM_MIRROR_N, TrimMirror, lookup, ring_type
from bustle.params.placement import common_centroid, mirror_row, switch_row

ROOT = Path(__file__).resolve().parents[1]


def centroid(order, label):
    positions = [index for index, name in enumerate(order) if name == label]
    return sum(positions) / len(positions)


def test_cell_names_are_unique_and_known():
    assert len(set(CELLS)) == len(CELLS)
    for name, params in CELLS.items():
        assert params.name == name
        assert lookup(name) is params
    with pytest.raises(KeyError):
        lookup("trimmirror_nokit")


def test_ring_types_from_names():
    assert ring_type(TRIM_MIRROR_N.name) == "p"
    assert ring_type("trimmirror_p_x") == "n"
    assert ring_type("lna") is None


@pytest.mark.parametrize("params", [p for p in CELLS.values() if isinstance(p, TrimMirror)])
def test_rows_are_common_centroid(params):
    for order in (mirror_row(params), switch_row(params)):
        middle = (len(order) - 1) / 2
        assert order == order[::-1]
        for label in set(order):
            assert centroid(order, label) == pytest.approx(middle)


def test_row_counts_follow_the_units():
    counts = Counter(mirror_row(TRIM_MIRROR_N))
    pairs = TRIM_MIRROR_N.unit_fingers // 2
    assert counts == {"ref": 1, "fixed": 8 * pairs, "leg0": pairs, "leg1": 2 * pairs, "leg2": 4 * pairs}


def test_two_odd_groups_cannot_share_the_centre():
    with pytest.raises(ValueError):
        common_centroid({"a": 1, "b": 3})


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


def test_primitives_configuration_lists_every_cell():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert sorted(config["library"]["cells"]) == sorted(CELLS)
