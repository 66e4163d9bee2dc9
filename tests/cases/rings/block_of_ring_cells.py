# unregistered block holding a 2 x 1 array of the p-tap ring cell, placed twice in the nmos mirror below its ring
import klayout.db as db

from bustle.params import RING_P, TRIM_MIRROR_N
from edit import add_built, ring_frame, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    mirror = top_cell(layout)
    frame = ring_frame(mirror)
    ring = add_built(layout, RING_P)
    held = ring.bbox()
    block = layout.create_cell("ring_pair")
    step = db.Vector(held.width() + 2000, 0)
    block.insert(db.CellInstArray(ring.cell_index(), db.Trans(), step, db.Vector(0, 0), 2, 1))
    span = block.bbox()
    for x in (frame.outer.left, frame.outer.right - span.width()):
        shift = db.Vector(x - span.left, frame.outer.bottom - 3000 - span.top)
        mirror.insert(db.CellInstArray(block.cell_index(), db.Trans(shift)))
