# poly, tie and contacts of the left dummy of the lowest mirror row moved into a subcell placed back in place
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import device_rows, inside, left_dummy_zone, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    cell = top_cell(layout)
    row = device_rows(cell)[0]
    gate = row.end("left")
    found = inside(cell, left_dummy_zone(cell, row))
    if not found:
        raise ValueError("nothing of the dummy found")

    # the subcell holds the shapes in its own frame, with its origin at the dummy's centre
    origin = gate.center()
    dummy = layout.create_cell("dummy_finger")
    for shapes, shape in found:
        dummy.shapes(shape.layer).insert(shape).transform(db.Trans(-db.Vector(origin)))
        shapes.erase(shape)
    cell.insert(db.CellInstArray(dummy.cell_index(), db.Trans(db.Vector(origin))))
