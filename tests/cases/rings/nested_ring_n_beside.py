# n-tap ring cell placed inside the nmos mirror cell, below its ring
import klayout.db as db

from bustle.params import RING_N, TRIM_MIRROR_N
from edit import add_built, ring_frame, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    mirror = top_cell(layout)
    frame = ring_frame(mirror)
    block = add_built(layout, RING_N)
    held = block.bbox()
    shift = db.Vector(-held.left, frame.outer.bottom - 3000 - held.top)
    mirror.insert(db.CellInstArray(block.cell_index(), db.Trans(shift)))
