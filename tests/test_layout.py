import math
import os
import random
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from bustle.params import CELLS, LAYERS, TRIM_MIRROR_N, TRIM_MIRROR_P, TrimMirror
from bustle.params.placement import rows
from built import built, read

ROOT = Path(__file__).resolve().parents[1]
MIRRORS = [params for params in CELLS.values() if isinstance(params, TrimMirror)]

# wiring table at code 7 and 85 C (mA per um of width, mA per cut)
DENSITY = {"metal1": 1.0, "metal2": 2.0}
VIA1_CURRENT = 0.4
RAIL_LANDINGS = 3
PIN_OFF_MIDDLE = 0.5

# a 50 uA reference on two fingers, so 25 uA a finger, and 50 uA for the amplifiers; the lna's mirror
# runs from 6.6 uA but is held to the same basis, which its layout is sized for
FINGER_CURRENT = 0.025
AMPLIFIER_CURRENT = 0.05
GRID = 0.05

OLD_AREA = {TRIM_MIRROR_N.name: 3055.0, TRIM_MIRROR_P.name: 3798.0}


@dataclass(frozen=True)
class Table:
    out_current: float
    rail_current: float
    row_rail_current: float
    out_width: dict
    rail_width: dict


def table(params):
    """Currents (mA) and widths (um) that a mirror's wiring must carry at code 7."""
    out = params.units * params.unit_fingers * FINGER_CURRENT
    rail = out + params.reference_fingers * FINGER_CURRENT + AMPLIFIER_CURRENT
    row = max(len(row.labels) for row in rows(params) if row.kind == "mirror") * 2 * FINGER_CURRENT

    # the rail runs on Metal1 and Metal2 of one width, which together carry three times it
    shared = math.ceil(rail / sum(DENSITY.values()) / GRID - 1e-9) * GRID
    return Table(out, rail, row, {"metal2": out / DENSITY["metal2"]}, {"metal1": shared, "metal2": shared})


NMOS_TABLE = table(TRIM_MIRROR_N)


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def pin_point(layout, top, text, metal):
    index = layout.find_layer(*LAYERS[f"{metal}_pin"])
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string == text:
                return shape.text_pos
    raise ValueError(f"no {text} pin on {metal}")


def piece_at(shapes, point):
    """The merged polygon of shapes that holds point."""
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    found = shapes.interacting(probe)
    if found.count() != 1:
        raise ValueError(f"{found.count()} polygons at {point}")
    return found


def narrowest(shapes, dbu):
    """Narrowest width of a region in um: the largest d for which no part is narrower than d."""
    if shapes.is_empty():
        return 0.0
    low, high = 1, 100000
    while low < high:
        middle = (low + high + 1) // 2
        if shapes.width_check(middle).is_empty():
            low = middle
        else:
            high = middle - 1
    return low * dbu


def out_wiring(layout, top):
    """Narrowest width of the out track and the distance of its pin from the track's middle (um)."""
    metal2 = region(layout, top, "metal2")
    point = pin_point(layout, top, "out", "metal2")
    track = piece_at(metal2, point)
    off = abs(point.x - track.bbox().center().x) * layout.dbu
    return {"metal2": narrowest(track, layout.dbu)}, off


def rail_wiring(layout, top, rail):
    """Narrowest width of the rail track on each metal, and the cuts of every row's landing on it."""
    metal1 = region(layout, top, "metal1")
    metal2 = region(layout, top, "metal2")
    via1 = region(layout, top, "via1")
    point = pin_point(layout, top, rail, "metal2")
    track = piece_at(metal2, point)
    under = metal1 & track
    widths = {"metal1": narrowest(under, layout.dbu), "metal2": narrowest(track, layout.dbu)}

    # a landing is a Metal2 shape beside the track whose vias sit on the track's Metal1
    rail_metal1 = piece_at(metal1, point)
    near = db.Region(track.bbox().enlarged(2000, 0))
    landings = []
    for polygon in (metal2.interacting(near) - track).each():
        cuts = via1.interacting(db.Region(polygon)).interacting(rail_metal1).count()
        if cuts:
            landings.append((polygon.bbox().center().y * layout.dbu, cuts))
    return widths, sorted(landings)


def out_problems(limits, widths, off):
    problems = []
    for metal, least in limits.out_width.items():
        if widths[metal] < least - 1e-6:
            problems.append(f"out {metal} is {widths[metal]:.3f} um wide, the table asks {least:g} um")
    if sum(widths[metal] * DENSITY[metal] for metal in widths) < limits.out_current - 1e-6:
        problems.append(f"out carries less than {limits.out_current:g} mA")
    if off > PIN_OFF_MIDDLE:
        problems.append(f"the out pin is {off:.2f} um from the middle of its track")
    return problems


def rail_problems(limits, widths, landings):
    problems = []
    for metal, least in limits.rail_width.items():
        if widths[metal] < least - 1e-6:
            problems.append(f"rail {metal} is {widths[metal]:.3f} um wide, the table asks {least:g} um")
    if sum(widths[metal] * DENSITY[metal] for metal in widths) < limits.rail_current - 1e-6:
        problems.append(f"the rail track carries less than {limits.rail_current:g} mA")
    if len(landings) != RAIL_LANDINGS:
        problems.append(f"{len(landings)} rail landings, the table has {RAIL_LANDINGS}")
    needed = math.ceil(limits.row_rail_current / VIA1_CURRENT)
    for y, cuts in landings:
        if cuts < needed:
            problems.append(f"the rail landing at y {y:.2f} um has {cuts} cuts, {needed} are needed")
    return problems


def save(layout, folder, name="copy.gds"):
    path = folder / name
    layout.write(str(path))
    return read(path)


def replace_box(layout, top, name, old, new):
    """Swap the shapes of a layer that lie inside old for the box new (dbu)."""
    shapes = top.shapes(layout.layer(*LAYERS[name]))
    doomed = [shape for shape in shapes.each() if old.contains(shape.bbox().center())]
    for shape in doomed:
        shapes.erase(shape)
    shapes.insert(new)


def shrink(box, side, amount):
    if side == "top":
        return db.Box(box.left, box.bottom, box.right, box.top - amount)
    return db.Box(box.left, box.bottom, box.right - amount, box.top)


# the built cells against the table

@pytest.mark.parametrize("params", [TRIM_MIRROR_N, TRIM_MIRROR_P], ids=lambda params: params.name)
def test_table_of_the_fifteen_unit_mirrors(params):
    limits = table(params)
    assert (limits.out_current, limits.rail_current, limits.row_rail_current) == pytest.approx((3.0, 3.1, 1.05))
    assert limits.out_width == pytest.approx({"metal2": 1.5})
    assert limits.rail_width == pytest.approx({"metal1": 1.05, "metal2": 1.05})


@pytest.mark.parametrize("params", MIRRORS, ids=lambda params: params.name)
def test_out_track_meets_the_table(params):
    layout, top = read(built(params))
    assert out_problems(table(params), *out_wiring(layout, top)) == []


@pytest.mark.parametrize("params", MIRRORS, ids=lambda params: params.name)
def test_rail_track_and_landings_meet_the_table(params):
    layout, top = read(built(params))
    assert rail_problems(table(params), *rail_wiring(layout, top, params.rail)) == []


# listed miss on signoff/pending (bustle:layout:trimmirror_area): the cascodes, amplifiers and loads
# of the regulated mirror take 670 um2 (nmos) and 1500 um2 (pmos) of devices alone
@pytest.mark.xfail(strict=True, reason="listed miss bustle:layout:trimmirror_area")
@pytest.mark.parametrize("params", [TRIM_MIRROR_N, TRIM_MIRROR_P], ids=lambda params: params.name)
def test_area_is_under_half_the_old_cell(params):
    layout, top = read(built(params))
    area = top.dbbox().area()
    print(f"{params.name}: {area:.0f} um2, old {OLD_AREA[params.name]:.0f} um2")
    assert area < OLD_AREA[params.name] / 2


# copies just inside and just past each limit

@pytest.mark.parametrize("past", [False, True], ids=["at_limit", "past_limit"])
def test_out_track_narrowed(tmp_path, past):
    layout, top = read(built(TRIM_MIRROR_N))
    track = piece_at(region(layout, top, "metal2"), pin_point(layout, top, "out", "metal2")).bbox()
    least = int(round(NMOS_TABLE.out_width["metal2"] / layout.dbu))
    cut = track.height() - least + (5 if past else 0)
    replace_box(layout, top, "metal2", track, shrink(track, "top", cut))
    layout, top = save(layout, tmp_path)
    problems = out_problems(NMOS_TABLE, *out_wiring(layout, top))
    assert bool(problems) == past
    if past:
        assert "out metal2" in problems[0]


def test_out_pin_off_the_middle(tmp_path):
    layout, top = read(built(TRIM_MIRROR_N))
    index = layout.layer(*LAYERS["metal2_pin"])
    for shape in list(top.shapes(index).each()):
        if shape.is_text() and shape.text_string == "out":
            track = piece_at(region(layout, top, "metal2"), shape.text_pos).bbox()
            shape.text_pos = db.Point(track.left + 1000, shape.text_pos.y)
    layout, top = save(layout, tmp_path)
    assert any("middle" in problem for problem in out_problems(NMOS_TABLE, *out_wiring(layout, top)))


@pytest.mark.parametrize("params", MIRRORS, ids=lambda params: params.name)
@pytest.mark.parametrize("past", [False, True], ids=["at_limit", "past_limit"])
def test_rail_track_narrowed(tmp_path, params, past):
    layout, top = read(built(params))
    track = piece_at(region(layout, top, "metal2"), pin_point(layout, top, params.rail, "metal2")).bbox()
    least = int(round(table(params).rail_width["metal2"] / layout.dbu))
    cut = track.width() - least + (5 if past else 0)
    replace_box(layout, top, "metal2", track, shrink(track, "right", cut))
    layout, top = save(layout, tmp_path)
    problems = rail_problems(table(params), *rail_wiring(layout, top, params.rail))
    assert bool(problems) == past


@pytest.mark.parametrize("params", MIRRORS, ids=lambda params: params.name)
@pytest.mark.parametrize("past", [False, True], ids=["at_limit", "past_limit"])
def test_rail_landing_loses_cuts(tmp_path, params, past):
    layout, top = read(built(params))
    _, landings = rail_wiring(layout, top, params.rail)
    needed = math.ceil(table(params).row_rail_current / VIA1_CURRENT)
    y, cuts = landings[0]
    remove = cuts - needed + (1 if past else 0)
    shapes = top.shapes(layout.layer(*LAYERS["via1"]))
    metal1 = piece_at(region(layout, top, "metal1"), pin_point(layout, top, params.rail, "metal2"))
    victims = [shape for shape in shapes.each()
               if abs(shape.bbox().center().y * layout.dbu - y) < 1.0
               and not metal1.interacting(db.Region(shape.bbox())).is_empty()
               and shape.bbox().center().x < metal1.bbox().right]
    landing_metal2 = region(layout, top, "metal2").interacting(db.Region(victims[0].bbox()))
    victims = [shape for shape in victims if not landing_metal2.interacting(db.Region(shape.bbox())).is_empty()]
    track = piece_at(region(layout, top, "metal2"), pin_point(layout, top, params.rail, "metal2"))
    victims = [shape for shape in victims if track.interacting(db.Region(shape.bbox())).is_empty()]
    assert len(victims) == cuts
    for shape in victims[:remove]:
        shapes.erase(shape)
    layout, top = save(layout, tmp_path)
    problems = rail_problems(table(params), *rail_wiring(layout, top, params.rail))
    assert bool(problems) == past
    if past:
        assert "cuts" in problems[0]


# unreadable input

def test_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        read(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(11).randbytes(4096))
    with pytest.raises(RuntimeError):
        read(path)


def test_cell_without_pins_fails(tmp_path):
    layout, top = read(built(TRIM_MIRROR_N))
    for metal in ("metal1_pin", "metal2_pin"):
        top.shapes(layout.layer(*LAYERS[metal])).clear()
    layout, top = save(layout, tmp_path)
    with pytest.raises(ValueError):
        out_wiring(layout, top)
    with pytest.raises(ValueError):
        rail_wiring(layout, top, TRIM_MIRROR_N.rail)


# a primitive placed in a larger cell stays an instance of its own cell

def test_primitive_is_placed_as_an_instance(tmp_path):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    out = tmp_path / "block.gds"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "tests" / "cases" / "place_instance.py"),
                             "-rd", f"root={ROOT}", "-rd", f"out={out}"],
                            capture_output=True, text=True, env={**os.environ, "KLAYOUT_PATH": str(kit)})
    assert result.returncode == 0, result.stdout + result.stderr
    layout = db.Layout()
    layout.read(str(out))
    (top,) = layout.top_cells()
    assert top.name == "block"
    children = [instance.cell.name for instance in top.each_inst()]
    assert children == [TRIM_MIRROR_N.name] * 2
    mirror = layout.cell(TRIM_MIRROR_N.name)
    assert mirror.child_cells() == 0

    # the placed cell holds exactly the shapes of the built one
    built_layout, built_top = read(built(TRIM_MIRROR_N))
    for name in ["activ", "gatpoly", "metal1", "metal2", "via1"]:
        placed = db.Region(mirror.begin_shapes_rec(layout.layer(*LAYERS[name])))
        alone = db.Region(built_top.begin_shapes_rec(built_layout.layer(*LAYERS[name])))
        assert (placed ^ alone).is_empty(), name

