# p-tap ring cell placed in chip over the nmos mirror, its ring Activ crossing the poly of the lowest mirror row
import klayout.db as db

from bustle.params import RING_P, TRIM_MIRROR_N
from edit import add_built, device_rows, region, top_cell, wrap

SOURCE = TRIM_MIRROR_N
ANSWER = "devices outside every registered cell"


def make(layout):
    mirror = top_cell(layout)
    row = device_rows(mirror)[0]
    chip = wrap(layout)
    block = add_built(layout, RING_P)
    held = block.bbox()
    shift = db.Vector(-held.left, row.box.center().y - held.center().y)
    chip.insert(db.CellInstArray(block.cell_index(), db.Trans(shift)))

    # gates that neither cell draws alone
    moved = db.Region(block.begin_shapes_rec(layout.layer(1, 0))).moved(shift)
    if (moved & region(mirror, "gatpoly")).is_empty():
        raise ValueError("the ring cell's Activ crosses no mirror poly")
