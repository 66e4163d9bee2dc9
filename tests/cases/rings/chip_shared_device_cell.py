# p-tap ring cell's dummy pair drawn as a subcell, and a second instance of that subcell placed loose in chip
import klayout.db as db

from bustle.params import RING_P
from edit import inside, top_cell, wrap

SOURCE = RING_P
ANSWER = "devices outside every registered cell"


def make(layout):
    cell = top_cell(layout)
    row = db.Box(0, -180, 2060, 1180)
    found = inside(cell, row)
    if not found:
        raise ValueError("nothing of the dummy pair found")

    # the pair as a device cell in the frame of the ring cell
    pair = layout.create_cell("nmos_pair")
    for shapes, shape in found:
        pair.shapes(shape.layer).insert(shape)
        shapes.erase(shape)
    cell.insert(db.CellInstArray(pair.cell_index(), db.Trans()))

    chip = wrap(layout)
    chip.insert(db.CellInstArray(pair.cell_index(), db.Trans(db.Vector(cell.bbox().right + 10000, 0))))
