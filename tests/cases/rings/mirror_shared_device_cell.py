# ring cell below the nmos mirror's ring, its dummy pair a subcell, the same subcell placed loose right of the ring
import klayout.db as db

from bustle.params import RING_P, TRIM_MIRROR_N
from edit import add_built, pair_cell, ring_frame, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "device outside ring"


def make(layout):
    mirror = top_cell(layout)
    frame = ring_frame(mirror)
    block = add_built(layout, RING_P)
    pair = pair_cell(block)

    held = block.bbox()
    below = db.Vector(-held.left, frame.outer.bottom - 3000 - held.top)
    mirror.insert(db.CellInstArray(block.cell_index(), db.Trans(below)))
    mirror.insert(db.CellInstArray(pair.cell_index(), db.Trans(db.Vector(frame.outer.right + 3000, 10000))))
