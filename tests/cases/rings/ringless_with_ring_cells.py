# nmos mirror without its tap, with a p-tap ring cell placed off its lower left and upper right corners
import klayout.db as db

from bustle.params import RING_P, TRIM_MIRROR_N
from edit import add_built, remove_tap, ring_frame, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "ring missing"


def make(layout):
    mirror = top_cell(layout)
    frame = ring_frame(mirror)
    remove_tap(mirror)
    block = add_built(layout, RING_P)
    held = block.bbox()
    lower_left = db.Vector(frame.outer.left - 3000 - held.right, frame.outer.bottom - 3000 - held.top)
    upper_right = db.Vector(frame.outer.right + 3000 - held.left, frame.outer.top + 3000 - held.bottom)
    for shift in (lower_left, upper_right):
        mirror.insert(db.CellInstArray(block.cell_index(), db.Trans(shift)))
