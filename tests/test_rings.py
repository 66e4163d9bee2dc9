import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bustle.checks.rings import check
from bustle.params import RING_N, RING_P, TRIM_MIRROR_N, TRIM_MIRROR_P

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)


def built(params):
    path = GDS / f"{params.name}.gds"
    if not path.exists():
        pytest.fail(f"{path} is absent, run make build first")
    return path


def load(params):
    layout = db.Layout()
    layout.read(str(built(params)))
    return layout, layout.top_cell()


def save(layout, folder):
    path = folder / f"{layout.top_cell().name}.gds"
    layout.write(str(path))
    return path


def reasons(path):
    _, problems = check(path)
    return "; ".join(problems)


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

@pytest.mark.parametrize("params", [TRIM_MIRROR_N, TRIM_MIRROR_P, RING_P, RING_N],
                         ids=lambda params: params.name)
def test_good_cell_passes(params):
    name, problems = check(built(params))
    assert name == params.name
    assert problems == []


def test_cell_without_ring_rule_passes(tmp_path):
    layout, top = load(TRIM_MIRROR_N)
    top.name = "lna"
    result = run_check(save(layout, tmp_path))
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["PASS lna: no ring needed"]


# ring faults

@pytest.mark.parametrize("params", [TRIM_MIRROR_N, TRIM_MIRROR_P], ids=lambda params: params.name)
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

@pytest.mark.parametrize("ends", [["left"], ["right"], ["left", "right"], ["right", "left"]],
                         ids=lambda ends: "_".join(ends))
def test_dummy_removed(tmp_path, ends):
    layout, top = load(TRIM_MIRROR_N)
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
    name, problems = check(path)
    assert name == str(path)
    assert problems == ["missing file"]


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
    result = run_check(*(built(params) for params in [TRIM_MIRROR_N, TRIM_MIRROR_P, RING_P, RING_N]))
    assert result.returncode == 0
    assert [line.split()[0] for line in result.stdout.splitlines()] == ["PASS"] * 4


def test_command_line_without_files():
    assert run_check().returncode != 0
