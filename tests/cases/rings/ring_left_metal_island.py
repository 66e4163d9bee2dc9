# Metal1 of the ring's left side cut free of the loop near both ends, its contacts left in place
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import cut, region, remove_shapes, ring_frame, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "ring not tied"


def make(layout):
    cell = top_cell(layout)
    frame = ring_frame(cell)
    outer, inner = frame.outer, frame.inner
    for low in (inner.bottom + 200, inner.top - 500):
        gap = db.Box(outer.left - 10, low, inner.left + 10, low + 300)
        beside = db.Region(gap.enlarged(db.Vector(200, 0))) - db.Region(frame.column("left"))
        if not (region(cell, "metal1") & beside).is_empty():
            raise ValueError("a Metal1 link into the ring lies at the gap")
        cut(cell, "metal1", gap)
        loose = region(cell, "cont") & db.Region(gap.enlarged(db.Vector(0, 50)))
        if not loose.is_empty():
            remove_shapes(cell, "cont", loose)
