# ring cell below the nmos mirror's ring, its dummy pair a subcell, the same subcell placed loose right of the ring
import klayout.db as db

from bustle.params import RING_P, TRIM_MIRROR_N
from edit import add_built, inside, ring_frame, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "device outside ring"


def make(layout):
    mirror = top_cell(layout)
    frame = ring_frame(mirror)
    block = add_built(layout, RING_P)
    found = inside(block, db.Box(0, -180, 2060, 1180))
    if not found:
        raise ValueError("nothing of the dummy pair found")

    # the pair as a device cell in the frame of the ring cell
    pair = layout.create_cell("nmos_pair")
    for shapes, shape in found:
        pair.shapes(shape.layer).insert(shape)
        shapes.erase(shape)
    block.insert(db.CellInstArray(pair.cell_index(), db.Trans()))

    held = block.bbox()
    below = db.Vector(-held.left, frame.outer.bottom - 3000 - held.top)
    mirror.insert(db.CellInstArray(block.cell_index(), db.Trans(below)))
    mirror.insert(db.CellInstArray(pair.cell_index(), db.Trans(db.Vector(frame.outer.right + 3000, 10000))))
