# p-tap ring cell placed in the nmos mirror below its ring, the two rings sharing one side
import klayout.db as db

from bustle.params import RING_P, TRIM_MIRROR_N
from edit import add_built, region, remove_shapes, ring_frame, tap_ring, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "PASS"


def make(layout):
    mirror = top_cell(layout)
    frame = ring_frame(mirror)
    block = add_built(layout, RING_P)
    inner = ring_frame(block)
    if inner.outer.top - inner.inner.top != frame.inner.bottom - frame.outer.bottom:
        raise ValueError("the two rings differ in width")

    # top side of the ring cell laid over the mirror's bottom side
    shift = db.Vector(0, frame.outer.bottom - inner.inner.top)
    mirror.insert(db.CellInstArray(block.cell_index(), db.Trans(shift)))

    # the mirror's own contacts give way to the ring cell's
    shared = db.Region(inner.side("top").moved(shift)).sized(200)
    remove_shapes(mirror, "cont", region(mirror, "cont") & shared & db.Region(tap_ring(mirror)))
