import importlib.util
import random
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from bustle.checks import rings
from bustle.checks.rings import check
from bustle.params import (CASCODE_N, CASCODE_P, CELLS, PAIR_N, PAIR_P, RARRAY_LADDER, TRIM_MIRROR_LNA,
                           TRIM_MIRROR_N, TRIM_MIRROR_P)
from built import built, read

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rings"

# cases the check still gets wrong, each on signoff/pending as bustle:case:rings_<name>
MISSES = {}

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
POLYRES = (128, 0)


def load(params):
    return read(built(params))


def save(layout, folder):
    path = folder / f"{layout.top_cell().name}.gds"
    layout.write(str(path))
    return path


def reasons(path):
    return "; ".join(problem for verdict in check(path) for problem in verdict.problems)


def region(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def ring_polygon(layout, cell):
    rings = [polygon for polygon in region(layout, cell, ACTIV).each() if polygon.holes()]
    assert len(rings) == 1
    return rings[0]


def device_rows(layout, cell):
    gates = region(layout, cell, ACTIV) & region(layout, cell, GATPOLY)
    rows = region(layout, cell, ACTIV).interacting(gates).not_interacting(
        db.Region(ring_polygon(layout, cell)))
    return sorted(rows.each(), key=lambda polygon: polygon.bbox().bottom), gates


def remove_shapes(layout, cell, spec, target):
    """Delete every shape of a layer that touches the region target."""
    shapes = cell.shapes(layout.layer(*spec))
    doomed = [shape for shape in shapes.each()
              if not db.Region(shape.polygon).interacting(target).is_empty()]
    for shape in doomed:
        shapes.erase(shape)


def remove_ring(layout, top):
    remove_shapes(layout, top, ACTIV, db.Region(ring_polygon(layout, top)))


def run_check(*paths):
    return subprocess.run([sys.executable, "-m", "bustle.checks.rings", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)


# good cells

@pytest.mark.parametrize("params", CELLS.values(), ids=lambda params: params.name)
def test_good_cell_passes(params):
    verdicts = check(built(params))
    assert [(verdict.name, verdict.ring, verdict.problems) for verdict in verdicts] == [
        (params.name, params.ring, [])]


def test_cell_registered_without_ring(tmp_path, monkeypatch, capsys):
    layout, top = load(TRIM_MIRROR_N)
    top.name = "lna"
    path = save(layout, tmp_path)
    monkeypatch.setattr(rings, "CELLS", {**CELLS, "lna": SimpleNamespace(name="lna", ring=None, rail="vss")})
    assert rings.main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["PASS lna: no ring needed"]


def test_unregistered_top_fails(tmp_path):
    layout, top = load(TRIM_MIRROR_N)
    top.name = "lna"
    result = run_check(save(layout, tmp_path))
    assert result.returncode == 1
    assert result.stdout.startswith("FAIL lna: no registered cell")


# ring faults

@pytest.mark.parametrize("params", [TRIM_MIRROR_N, TRIM_MIRROR_P, TRIM_MIRROR_LNA, PAIR_N, PAIR_P, CASCODE_N,
                                    CASCODE_P], ids=lambda params: params.name)
def test_ring_removed(tmp_path, params):
    layout, top = load(params)
    remove_ring(layout, top)
    assert "ring missing" in reasons(save(layout, tmp_path))


def test_ring_gap(tmp_path):
    layout, top = load(TRIM_MIRROR_N)
    ring = ring_polygon(layout, top)
    outer = ring.bbox()
    inner = db.Polygon(list(ring.each_point_hole(0))).bbox()
    middle = outer.center().y
    gap = db.Box(outer.left - 100, middle - 500, inner.left + 100, middle + 500)
    activ = region(layout, top, ACTIV) - db.Region(gap)
    top.shapes(layout.layer(*ACTIV)).clear()
    top.shapes(layout.layer(*ACTIV)).insert(activ)
    assert "ring open" in reasons(save(layout, tmp_path))


def test_wrong_ring_type(tmp_path):
    layout, top = load(TRIM_MIRROR_N)
    ring = db.Region(ring_polygon(layout, top))
    remove_shapes(layout, top, PSD, ring)
    top.shapes(layout.layer(*NWELL)).insert(ring.sized(250))
    text = reasons(save(layout, tmp_path))
    assert "wrong ring type" in text
    assert "ring missing" not in text


def test_device_outside_ring(tmp_path):
    layout, top = load(TRIM_MIRROR_N)
    rows, _ = device_rows(layout, top)
    switch_row = db.Region(rows[-1])
    poly = region(layout, top, GATPOLY).interacting(switch_row)
    shift = db.Trans(ring_polygon(layout, top).bbox().right - rows[-1].bbox().left + 5000, 0)
    for spec, target in ((ACTIV, switch_row), (GATPOLY, poly)):
        shapes = top.shapes(layout.layer(*spec))
        for shape in [shape for shape in shapes.each()
                      if not db.Region(shape.polygon).inside(target).is_empty()]:
            shape.transform(shift)
    assert "device outside ring" in reasons(save(layout, tmp_path))


def test_no_devices(tmp_path):
    layout, top = load(TRIM_MIRROR_N)
    top.shapes(layout.layer(*GATPOLY)).clear()
    assert "no devices" in reasons(save(layout, tmp_path))


# dummy faults

@pytest.mark.parametrize("params", [TRIM_MIRROR_N, TRIM_MIRROR_LNA], ids=lambda params: params.name)
@pytest.mark.parametrize("ends", [["left"], ["right"], ["left", "right"], ["right", "left"]],
                         ids=lambda ends: "_".join(ends))
def test_dummy_removed(tmp_path, params, ends):
    layout, top = load(params)
    rows, gates = device_rows(layout, top)
    mirror_gates = sorted((gates & db.Region(rows[0])).each(), key=lambda polygon: polygon.bbox().left)
    for end in ends:
        dummy = mirror_gates[0] if end == "left" else mirror_gates[-1]
        strap = region(layout, top, GATPOLY).interacting(db.Region(dummy))
        remove_shapes(layout, top, GATPOLY, strap)
    text = reasons(save(layout, tmp_path))
    assert "dummy missing" in text
    for end in ends:
        assert f"{end} end of row 1" in text
    assert "row 2" not in text


@pytest.mark.parametrize("params", [PAIR_N, PAIR_P, CASCODE_N, CASCODE_P], ids=lambda params: params.name)
@pytest.mark.parametrize("row, end", [(0, "left"), (1, "right")])
def test_two_row_cell_dummy_removed(tmp_path, params, row, end):
    layout, top = load(params)
    rows, gates = device_rows(layout, top)
    row_gates = sorted((gates & db.Region(rows[row])).each(), key=lambda polygon: polygon.bbox().left)
    dummy = row_gates[0] if end == "left" else row_gates[-1]
    remove_shapes(layout, top, GATPOLY, region(layout, top, GATPOLY).interacting(db.Region(dummy)))
    text = reasons(save(layout, tmp_path))
    assert "dummy missing" in text
    assert f"{end} end of row {row + 1}" in text
    assert f"row {2 - row}" not in text


# resistor arrays, whose bodies stand in for gates

def bodies(layout, top):
    return sorted(region(layout, top, POLYRES).each(), key=lambda polygon: polygon.bbox().left)


def test_resistor_array_ring_removed(tmp_path):
    layout, top = load(RARRAY_LADDER)
    remove_ring(layout, top)
    assert "ring missing" in reasons(save(layout, tmp_path))


def test_resistor_array_without_bodies(tmp_path):
    layout, top = load(RARRAY_LADDER)
    top.shapes(layout.layer(*POLYRES)).clear()
    assert "no devices: no resistor body" in reasons(save(layout, tmp_path))


@pytest.mark.parametrize("ends", [["left"], ["right"], ["left", "right"], ["right", "left"]],
                         ids=lambda ends: "_".join(ends))
def test_resistor_array_dummy_removed(tmp_path, ends):
    # the end body and its poly go, so a unit is left at that end
    layout, top = load(RARRAY_LADDER)
    row = bodies(layout, top)
    for end in ends:
        body = db.Region(row[0] if end == "left" else row[-1])
        remove_shapes(layout, top, GATPOLY, body)
        remove_shapes(layout, top, POLYRES, body)
    problems = [problem for verdict in check(save(layout, tmp_path)) for problem in verdict.problems]
    assert len(problems) == len(ends)
    assert all("dummy missing" in problem and "not on vss" in problem for problem in problems)


@pytest.mark.parametrize("end", ["left", "right"])
def test_resistor_array_dummy_untied(tmp_path, end):
    # the Metal1 between the end dummy and the ring is cut away
    layout, top = load(RARRAY_LADDER)
    row = bodies(layout, top)
    body = (row[0] if end == "left" else row[-1]).bbox()
    inner = db.Polygon(list(ring_polygon(layout, top).each_point_hole(0))).bbox()
    gap = db.Box(inner.left, inner.bottom, body.left, inner.top) if end == "left" else \
        db.Box(body.right, inner.bottom, inner.right, inner.top)
    metal = region(layout, top, METAL1) - db.Region(gap)
    top.shapes(layout.layer(*METAL1)).clear()
    top.shapes(layout.layer(*METAL1)).insert(metal)
    problems = reasons(save(layout, tmp_path))
    assert "dummy missing" in problems and "not on vss" in problems


def test_resistor_array_short_dummy(tmp_path):
    # the left dummy's marker shortened by 1 um, so it no longer matches the units
    layout, top = load(RARRAY_LADDER)
    body = bodies(layout, top)[0]
    remove_shapes(layout, top, POLYRES, db.Region(body))
    box = body.bbox()
    top.shapes(layout.layer(*POLYRES)).insert(db.Box(box.left, box.bottom, box.right, box.top - 1000))
    assert "unlike the units" in reasons(save(layout, tmp_path))


# unreadable input

def test_empty_layout(tmp_path):
    layout = db.Layout()
    layout.create_cell(TRIM_MIRROR_N.name)
    assert "empty layout" in reasons(save(layout, tmp_path))


def test_layout_without_cells(tmp_path):
    path = tmp_path / f"{TRIM_MIRROR_N.name}.gds"
    db.Layout().write(str(path))
    assert "empty layout" in reasons(path)


def test_garbled_file(tmp_path):
    path = tmp_path / f"{TRIM_MIRROR_N.name}.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert "cannot read" in reasons(path)


def test_truncated_file(tmp_path):
    path = tmp_path / f"{TRIM_MIRROR_N.name}.gds"
    path.write_bytes(built(TRIM_MIRROR_N).read_bytes()[:5000])
    assert "cannot read" in reasons(path)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.gds"
    verdicts = check(path)
    assert [(verdict.name, verdict.problems) for verdict in verdicts] == [(str(path), ["missing file"])]


# command line

def test_command_line(tmp_path):
    layout, top = load(TRIM_MIRROR_N)
    remove_ring(layout, top)
    bad = save(layout, tmp_path)
    result = run_check(built(TRIM_MIRROR_P), bad)
    lines = result.stdout.splitlines()
    assert result.returncode == 1
    assert len(lines) == 2
    assert lines[0] == f"PASS {TRIM_MIRROR_P.name}"
    assert lines[1].startswith(f"FAIL {TRIM_MIRROR_N.name}: ring missing")


def test_command_line_all_good():
    result = run_check(*(built(params) for params in CELLS.values()))
    assert result.returncode == 0
    assert [line.split()[0] for line in result.stdout.splitlines()] == ["PASS"] * len(CELLS)


def test_command_line_without_files():
    assert run_check().returncode != 0


# row geometry and choices

def test_row_lines_in_both_orders():
    along_x = [db.Box(0, 0, 500, 1250), db.Box(1010, 0, 1510, 1250), db.Box(2020, 0, 2520, 1250)]
    along_y = [db.Box(0, 0, 1250, 500), db.Box(0, 1010, 1250, 1510)]
    for boxes in (along_x, along_x[::-1]):
        axis, lines = rings.row_lines(boxes)
        assert axis == 0 and len(lines) == 1 and sorted(lines[0]) == sorted(along_x)
    for boxes in (along_y, along_y[::-1]):
        axis, lines = rings.row_lines(boxes)
        assert axis == 1 and len(lines) == 1


def test_two_rows_in_one_activ_are_two_lines():
    lower = [db.Box(0, 0, 500, 1250), db.Box(1010, 0, 1510, 1250)]
    upper = [db.Box(0, 2000, 500, 3250), db.Box(1010, 2000, 1510, 3250)]
    for boxes in (lower + upper, upper[::-1] + lower[::-1]):
        axis, lines = rings.row_lines(boxes)
        assert axis == 0
        assert sorted(sorted(line) for line in lines) == [sorted(lower), sorted(upper)]


def test_gate_axis_from_the_activ_outline():
    along_x = db.Region(db.Box(0, 0, 3000, 1250))
    along_y = db.Region(db.Box(0, 0, 1250, 3000))
    assert rings.gate_axis(db.Box(1000, 0, 1500, 1250), along_x) == 0
    assert rings.gate_axis(db.Box(0, 1000, 1250, 1500), along_y) == 1
    assert rings.gate_axis(db.Box(1000, 200, 1500, 900), along_x) is None


def test_grid_of_gates_takes_the_channel_axis():
    # four 1.25 x 0.5 um gates in a row turned by a quarter, at two spacings
    row = db.Region(db.Box(0, 0, 1250, 5000))
    boxes = [db.Box(0, 500, 1250, 1000), db.Box(0, 1500, 1250, 2000),
             db.Box(0, 3000, 1250, 3500), db.Box(0, 4000, 1250, 4500)]
    axis, lines = rings.row_lines(boxes, row)
    assert axis == 1 and len(lines) == 1


def test_overlapping_gates_form_no_lines():
    assert rings.row_lines([db.Box(0, 0, 500, 1250), db.Box(400, 0, 900, 1250)]) is None


def test_most_common_in_both_orders():
    assert rings.most_common([510, 510, 700]) == 510
    assert rings.most_common([700, 510, 510]) == 510
    assert rings.most_common([]) is None


def test_first_box_in_both_orders():
    low = db.Box(0, 0, 100, 100)
    high = db.Box(0, 500, 100, 600)
    right = db.Box(300, 0, 400, 100)
    for boxes in ([low, high, right], [right, high, low]):
        region = db.Region()
        for box in boxes:
            region.insert(box)
        assert rings.first_box(region) == low


# layout variants of the built cells

def case_paths():
    return sorted(path for path in CASES.glob("*.py") if path.stem != "edit")


def load_case(path):
    if str(CASES) not in sys.path:
        sys.path.insert(0, str(CASES))
    spec = importlib.util.spec_from_file_location(f"ring_case_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def first_problem(path):
    problems = [problem for verdict in check(path) for problem in verdict.problems]
    return problems[0] if problems else "PASS"


@pytest.mark.parametrize("path", case_paths(), ids=lambda path: path.stem)
def test_variant(tmp_path, path, request):
    if path.stem in MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=MISSES[path.stem]))
    case = load_case(path)
    layout = db.Layout()
    layout.read(str(built(case.SOURCE)))
    case.make(layout)
    variant = tmp_path / "variant.gds"
    layout.write(str(variant))
    answer = first_problem(variant)
    assert answer.startswith(case.ANSWER), answer


def test_every_variant_states_its_answer():
    kinds = ("PASS", "no registered cell", "devices outside every registered cell", "ring missing",
             "wrong ring type", "ring open", "ring not tied", "device outside ring", "dummy missing",
             "dummy of the wrong size")
    for path in case_paths():
        case = load_case(path)
        assert case.ANSWER in kinds, path.stem
        assert case.SOURCE.name in CELLS, path.stem


def test_misses_are_listed():
    pending = (ROOT / "signoff" / "pending").read_text()
    for name in MISSES:
        assert f"bustle:case:rings_{name} " in pending
        assert (CASES / f"{name}.py").exists()
