# chip-level GatPoly strip crossing the bottom side of the nmos mirror's ring
import klayout.db as db

from bustle.params import TRIM_MIRROR_N
from edit import draw, ring_frame, top_cell, wrap

SOURCE = TRIM_MIRROR_N
ANSWER = "devices outside every registered cell"


def make(layout):
    frame = ring_frame(top_cell(layout))
    chip = wrap(layout)
    draw(chip, "gatpoly", db.Box(0, frame.outer.bottom - 180, 500, frame.inner.bottom + 180))
