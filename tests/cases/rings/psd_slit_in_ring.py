# pSD of the ring cut by a 0.4 um slit across its left side, so that piece of the ring is n+
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import cut, ring_frame, top_cell

SOURCE = TRIM_MIRROR_N
ANSWER = "ring open"


def make(layout):
    cell = top_cell(layout)
    frame = ring_frame(cell)
    side = frame.side("left")
    y = side.center().y // 5 * 5
    cut(cell, "psd", db.Box(side.left - 200, y - 200, side.right + 200, y + 200))
