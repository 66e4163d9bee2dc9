import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from bustle.params import (LAYERS, CapacitorArray, CascodeStack, DiffPair, GuardRing, ResistorArray,  # noqa: E402
                           TrimMirror, lookup)
from bustle.layout import carray, rarray, ring, stack, trimmirror  # noqa: E402
from bustle.layout.draw import new_layout  # noqa: E402

DRAWERS = {TrimMirror: trimmirror.draw, GuardRing: ring.draw, DiffPair: stack.draw_pair,
           CascodeStack: stack.draw_cascode, ResistorArray: rarray.draw, CapacitorArray: carray.draw}
PIN_LAYERS = {LAYERS["metal1_pin"], LAYERS["metal2_pin"], LAYERS["metal5_pin"], LAYERS["topmetal1_pin"]}


def flatten_kit(cell):
    """Flatten the kit's PCells into cell and drop their own texts; instances of our primitives stay."""
    layout = cell.layout()
    for instance in list(cell.each_inst()):
        if instance.cell.is_proxy():
            instance.flatten(-1)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in PIN_LAYERS:
            continue
        shapes = cell.shapes(index)
        for shape in [shape for shape in shapes.each() if shape.is_text()]:
            shapes.erase(shape)
    layout.cleanup()


def primitive(layout, params):
    """The signed-off primitive's own cell in layout, drawn once."""
    existing = layout.cell(params.name)
    if existing is not None:
        return existing
    cell = layout.create_cell(params.name)
    DRAWERS[type(params)](cell, params)
    flatten_kit(cell)
    return cell


def place(parent, params, x, y, rotation=0, mirror=False):
    """Insert a primitive into parent as an instance at (x, y), without flattening it."""
    child = primitive(parent.layout(), params)
    transform = db.DCplxTrans(1.0, 90.0 * rotation, mirror, x, y)
    return parent.insert(db.DCellInstArray(child.cell_index(), transform))


def build(name, folder):
    layout = new_layout()
    cell = primitive(layout, lookup(name))
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    area = cell.dbbox().area()
    return path, area


if __name__ == "__main__" or "cell" in globals():
    names = [name for name in globals().get("cell", "").split(",") if name]
    folder = globals().get("out", str(ROOT / "build" / "gds"))
    if not names:
        raise SystemExit("give the cells as -rd cell=NAME[,NAME]")
    for name in names:
        path, area = build(name, folder)
        print(f"{path} {area:.0f} um2")
